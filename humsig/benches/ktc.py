import math
import os
import sys
from pathlib import Path

from .. import capacitors, design, kit, noise
from . import BenchError, number, print_figures, read_input, read_values, run_ngspice, setting
from .ratio import subckt_ports

CELL = "int1_sw_in"
PORTS = ["bot", "in", "g", "gb", "vdd", "vss"]
DESIGN = Path(__file__).resolve().parents[2] / "designs" / "reference.toml"

INPUT_V = 0.8

# noise sweep, decades either side of the RC pole
DECADES = 3
POINTS_PER_DECADE = 20

# clocking in time constants of the switch and Cin
ON_TIME_CONSTANTS = 6
OFF_TIME_CONSTANTS = 1
EDGE_TIME_CONSTANTS = 0.1

# 1000 held samples give a variance within 4.5 % (one sigma); the draws repeat for a seed
SAMPLES = 1000
WARMUP_SAMPLES = 2
DEFAULT_SEED = 1

NOISE_DECK = """\
{cell} kT/C noise {corner}
* written by python3 -m humsig.benches.ktc
.include "{header}"
.include "{netlist}"

xdut bot in g gb vdd vss {cell}
xron held in g gb vdd vss {cell}
vin in 0 dc {input} ac 1
vheld held 0 dc {input}
vg g 0 dc {vdd}
vgb gb 0 dc 0
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
cin bot 0 {cin}

* the second instance, held at the input level, gives the on-resistance
.control
set num_threads=1
set numdgt=12
ac lin 1 1k 1k
let ron_ohm = 1 / real(i(vheld))
print ron_ohm
let fstart = 1 / (2 * pi * ron_ohm * {cin}) / {span}
let fstop = 1 / (2 * pi * ron_ohm * {cin}) * {span}
noise v(bot) vin dec {points} $&fstart $&fstop
print onoise_total
setplot noise1
let density_low = onoise_spectrum[0]
let f_low = frequency[0]
let f_high = frequency[length(frequency) - 1]
print density_low
print f_low
print f_high
.endc
.end
"""

TRAN_DECK = """\
{cell} kT/C transient {corner}
* written by python3 -m humsig.benches.ktc
.include "{header}"
.include "{netlist}"

xdut bot in g gb vdd vss {cell}
vin source 0 dc {input}
{noise}
vg g 0 pulse(0 {vdd} {edge} {edge} {edge} {on} {period})
vgb gb 0 pulse({vdd} 0 {edge} {edge} {edge} {on} {period})
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
cin bot 0 {cin}

* the gate is open at every multiple of the period, where the source draws and linearize samples v(bot)
.control
set num_threads=1
setseed {seed}
save v(bot)
tran {period} {stop} 0 {edge}
linearize v(bot)
wrdata {held} v(bot)
.endc
.end
"""


def seed():
    word = os.environ.get("SIGNOFF_SEED", "").strip()
    if not word:
        return DEFAULT_SEED
    try:
        value = int(word)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED = {word} is not an integer") from None
    if value < 1:
        raise BenchError(f"SIGNOFF_SEED = {word} must be at least 1")
    return value


def input_capacitance():
    try:
        return capacitors.choose_units(design.load(DESIGN)).cin_f
    except (design.DesignError, capacitors.SizingError, kit.KitError) as error:
        raise BenchError(str(error)) from None


def check_span(low_hz, high_hz, pole_hz, decades=DECADES - 1):
    """The sweep must reach the given decades either side of the pole."""
    if not (0 < low_hz < high_hz) or not math.isfinite(high_hz):
        raise BenchError(f"noise sweep from {low_hz:g} Hz to {high_hz:g} Hz is not a range")
    if low_hz > pole_hz / 10 ** decades or high_hz < pole_hz * 10 ** decades:
        raise BenchError(
            f"noise sweep from {low_hz:g} Hz to {high_hz:g} Hz does not reach {decades} decades "
            f"either side of the {pole_hz:g} Hz pole"
        )


def held_samples(text, period_s, samples, warmup=WARMUP_SAMPLES):
    """v(bot) at the end of each off phase, from wrdata's columns of time and voltage."""
    rows = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"held samples line {index + 1} is not numbers: {line.strip()[:60]}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"held samples line {index + 1} does not hold one time and one voltage")
        rows.append(values)

    needed = warmup + samples + 1
    if len(rows) < needed:
        raise BenchError(f"ngspice wrote {len(rows)} held samples, {needed} expected")
    for index, (time, _) in enumerate(rows[:needed]):
        if abs(time - index * period_s) > 1e-3 * period_s:
            raise BenchError(f"held sample {index} lies at {time:g} s, off the {period_s:g} s clock")
    return [voltage for _, voltage in rows[warmup + 1:needed]]


def variance(values):
    if len(values) < 2:
        raise BenchError("at least two held samples are needed for a variance")
    mean = sum(values) / len(values)
    return sum((value - mean) ** 2 for value in values) / (len(values) - 1)


def write_deck(path, text):
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise BenchError(f"cannot write {path} ({error.strerror})") from None


class Setup:
    def __init__(self):
        self.netlist_path, netlist = read_input("SIGNOFF_NETLIST")
        self.header_path, _ = read_input("SIGNOFF_HEADER")
        self.folder = Path(setting("SIGNOFF_DIR")).resolve()
        self.vdd = number("SIGNOFF_VDD")
        self.temp = number("SIGNOFF_TEMP")
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = seed()

        ports = subckt_ports(netlist, CELL)
        if ports is None:
            raise BenchError(f"{self.netlist_path} holds no .subckt {CELL}")
        if [port.lower() for port in ports] != PORTS:
            raise BenchError(
                f"{self.netlist_path}: .subckt {CELL} has the ports {' '.join(ports)}, "
                f"expected {' '.join(PORTS)} in this order"
            )
        self.cin = input_capacitance()
        try:
            self.hand = noise.thermal_variance(self.cin, self.temp)
        except noise.NoiseError as error:
            raise BenchError(str(error)) from None

    def fields(self):
        return dict(cell=CELL, corner=self.corner, header=self.header_path, netlist=self.netlist_path,
                    input=f"{INPUT_V:g}", vdd=f"{self.vdd:g}", cin=f"{self.cin:.6g}")


def noise_analysis(setup):
    """On-resistance, low-frequency density (V2/Hz) and integrated noise (V2) of the held gate."""
    deck = setup.folder / "ktc_noise.sp"
    write_deck(deck, NOISE_DECK.format(**setup.fields(), span=f"{10 ** DECADES:g}", points=POINTS_PER_DECADE))
    output = run_ngspice(deck, setup.folder / "ktc_noise.log")
    values = read_values(output, ("ron_ohm", "onoise_total", "density_low", "f_low", "f_high"))
    for name in ("ron_ohm", "onoise_total", "density_low"):
        if values[name] <= 0:
            raise BenchError(f"{name} is {values[name]:g}, so {setup.netlist_path} does not pass {CELL} as expected")
    density = values["density_low"] ** 2
    resistance = noise.noise_resistance(density, setup.temp)
    for pole_resistance in (values["ron_ohm"], resistance):
        check_span(values["f_low"], values["f_high"], 1 / (2 * math.pi * pole_resistance * setup.cin))
    return values["ron_ohm"], density, values["onoise_total"] ** 2


def held_variance(setup, ron, samples=SAMPLES):
    """Variance of v(bot) held after each on phase, with the clock's source in series with in."""
    time_constant = ron * setup.cin
    edge = float(f"{EDGE_TIME_CONSTANTS * time_constant:.6g}")
    on = float(f"{ON_TIME_CONSTANTS * time_constant:.6g}")
    period = float(f"{3 * edge + on + OFF_TIME_CONSTANTS * time_constant:.6g}")
    held = setup.folder / "ktc_held.txt"
    deck = setup.folder / "ktc_tran.sp"
    write_deck(deck, TRAN_DECK.format(
        **setup.fields(),
        noise=noise.sampled_source("vnoise", "source", "in", setup.cin, setup.temp, period),
        edge=f"{edge:.6g}",
        on=f"{on:.6g}",
        period=f"{period:.6g}",
        stop=f"{(samples + WARMUP_SAMPLES + 0.5) * period:.8g}",
        seed=setup.seed,
        held=held.name,
    ))
    if held.exists():
        held.unlink()
    run_ngspice(deck, setup.folder / "ktc_tran.log")
    try:
        text = held.read_text()
    except OSError as error:
        raise BenchError(f"ngspice wrote no held samples to {held} ({error.strerror})") from None
    return variance(held_samples(text, period, samples))


def measure(samples=SAMPLES):
    setup = Setup()
    ron, density, integrated = noise_analysis(setup)
    tran = held_variance(setup, ron, samples)
    resistance = noise.noise_resistance(density, setup.temp)
    return [
        ("ktc_noise_ratio", integrated / setup.hand),
        ("ktc_tran_ratio", tran / setup.hand),
        ("ktc_samples", samples),
        ("ktc_seed", setup.seed),
        ("density_nv", math.sqrt(density) * 1e9),
        ("noise_resistance_ohm", resistance),
        ("ron_ohm", ron),
        ("noise_to_ron", resistance / ron),
        ("ktc_uv", math.sqrt(setup.hand) * 1e6),
        ("cin_ff", setup.cin * 1e15),
        ("tau_ns", ron * setup.cin * 1e9),
        ("input_v", INPUT_V),
    ]


def main():
    try:
        figures = measure()
    except (BenchError, noise.NoiseError) as error:
        print(f"ktc bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
