import os
import sys
from pathlib import Path

from .. import design, plan
from . import BenchError, print_figures, read_input, read_values, run_ngspice, setting

CELL = "int1_caps"
PORTS = plan.PORTS
FREQUENCY_HZ = 1e6
DESIGN = Path(__file__).resolve().parents[2] / "designs" / "reference.toml"

DECK = """\
{cell} capacitor ratio {corner}
.include "{header}"
.include "{netlist}"
.option rshunt=1e12

xdut {ports} {cell}
vsump sump 0 dc 0
vsumn sumn 0 dc 0
vtopp topp 0 dc 0
vtopn topn 0 dc 0
vdrvp drvp 0 dc 0 ac 1
vdrvn drvn 0 dc 0 ac -1
voutp outp 0 dc 0 ac 0
voutn outn 0 dc 0 ac 0
vvss vss 0 dc 0

* both drives go to the one instance in turn, because a second instance
* would draw its own mismatch sample
* the n plates are driven at -1 V, so their charge is negated
.control
set num_threads=1
set numdgt=12

* Cin is the charge into the top plates alone, because a drive coupled
* straight into a summing node takes its charge back within the clock
ac lin 1 {frequency} {frequency}
let cin_p = imag(i(vtopp)) / (2 * pi * real(frequency))
let cin_n = -imag(i(vtopn)) / (2 * pi * real(frequency))
print cin_p
print cin_n

* the top plates join the summing nodes in p2, so their coupling to the
* outputs adds to C1f
alter vdrvp acmag=0
alter vdrvn acmag=0
alter voutp acmag=1
alter voutn acmag=-1
ac lin 1 {frequency} {frequency}
let c1f_p = imag(i(vsump) + i(vtopp)) / (2 * pi * real(frequency))
let c1f_n = -imag(i(vsumn) + i(vtopn)) / (2 * pi * real(frequency))
print c1f_p
print c1f_n
.endc
.end
"""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    for line in logical_lines(text):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell:
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        return ports
    return None


def measure():
    netlist_path, netlist = read_input("SIGNOFF_NETLIST")
    header_path, _ = read_input("SIGNOFF_HEADER")
    folder = Path(setting("SIGNOFF_DIR")).resolve()

    # netlist
    ports = subckt_ports(netlist, CELL)
    if ports is None:
        raise BenchError(f"{netlist_path} holds no .subckt {CELL}")
    # the deck connects the ports by position, so their names must come in this order
    if [port.lower() for port in ports] != PORTS:
        raise BenchError(
            f"{netlist_path}: .subckt {CELL} has the ports {' '.join(ports)}, "
            f"expected {' '.join(PORTS)} in this order"
        )

    try:
        a1 = design.load(DESIGN).a[0]
    except design.DesignError as error:
        raise BenchError(str(error)) from None

    # simulation
    try:
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "ratio.sp"
        deck.write_text(
            DECK.format(
                cell=CELL,
                corner=os.environ.get("SIGNOFF_CORNER", ""),
                header=header_path,
                netlist=netlist_path,
                ports=" ".join(PORTS),
                frequency=f"{FREQUENCY_HZ:g}",
            )
        )
    except OSError as error:
        raise BenchError(f"cannot write the deck in {folder} ({error.strerror})") from None
    output = run_ngspice(deck, folder / "ratio.log")
    values = read_values(output, ("cin_p", "cin_n", "c1f_p", "c1f_n"))
    for name, value in values.items():
        if value <= 0:
            raise BenchError(f"{name} is {value:g} F, so {netlist_path} does not connect it as {CELL} expects")

    # figures
    ratio_p = values["cin_p"] / values["c1f_p"]
    ratio_n = values["cin_n"] / values["c1f_n"]
    signed_p = (ratio_p / a1 - 1) * 100
    signed_n = (ratio_n / a1 - 1) * 100
    return [
        ("error_pct", max(abs(signed_p), abs(signed_n))),
        ("ratio_p", ratio_p),
        ("ratio_n", ratio_n),
        ("ratio_signed_pct_p", signed_p),
        ("ratio_signed_pct_n", signed_n),
        ("cin_p_ff", values["cin_p"] * 1e15),
        ("cin_n_ff", values["cin_n"] * 1e15),
        ("c1f_p_ff", values["c1f_p"] * 1e15),
        ("c1f_n_ff", values["c1f_n"] * 1e15),
    ]


def main():
    try:
        figures = measure()
    except BenchError as error:
        print(f"ratio bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
