import math
from pathlib import Path

from .. import kit
from ..ota.predict import POLY_EFFECTIVE_UM
from . import BenchError, read_values, run_ngspice
from .ratio import subckt_ports

PORTS = ["one", "two", "vss"]
CURRENT_A = 1e-6
# ngspice draws a zero resistor as a tiny one, so a reading under this is taken as a short
SHORT_OHM = 1.0

DECK = """\
{cell} resistance at {process}, {temp:g} C
.include "{header}"
.include "{netlist}"

xdut one 0 0 {cell}
iforce 0 one dc {current:g}
.control
set num_threads=1
set numdgt=12
op
let resistance = v(one) / {current:g}
print resistance
.endc
.end
"""


def measure(netlist_path, cell, folder, process="tt", temp=27.0):
    """Resistance in ohms from one to two of an extracted cell, with two and vss grounded."""
    netlist_path = Path(netlist_path).resolve()
    try:
        text = netlist_path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist_path} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise BenchError(f"{netlist_path} is not a text file") from None

    # the deck connects the ports by position
    ports = subckt_ports(text, cell)
    if ports is None:
        raise BenchError(f"{netlist_path} holds no .subckt {cell}")
    if [port.lower() for port in ports] != PORTS:
        raise BenchError(f"{netlist_path}: .subckt {cell} has the ports {' '.join(ports)}, "
                         f"expected {' '.join(PORTS)} in this order")

    try:
        header = kit.header(process, temp)
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header)
        deck = folder / f"{cell}_resistance.sp"
        deck.write_text(DECK.format(cell=cell, process=process, temp=temp, header=folder.resolve() / "header.spice",
                                    netlist=netlist_path, current=CURRENT_A))
    except OSError as error:
        raise BenchError(f"cannot write the deck in {folder} ({error.strerror})") from None

    output = run_ngspice(deck, folder / f"{cell}_resistance.log")
    resistance = read_values(output, ("resistance",))["resistance"]
    if not resistance >= SHORT_OHM:
        raise BenchError(f"{cell} measures {resistance:g} ohm from one to two, so they are shorted or wrongly joined")
    return resistance


def estimate(length_um, passives="nom", temp=27.0):
    """Body resistance from the sheet resistance alone, as the OTA's sizing takes it."""
    if not length_um > 0 or not math.isfinite(length_um):
        raise BenchError(f"resistor length {length_um} um must be a positive number")
    try:
        return kit.poly_sheet(passives, temp) * length_um / POLY_EFFECTIVE_UM
    except kit.KitError as error:
        raise BenchError(str(error)) from None


def end_resistance(measured, length_um, segments, passives="nom", temp=27.0):
    """What each segment adds over its sheet estimate, taken as its pair of contact heads."""
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise BenchError(f"segment count must be a whole number of at least 1, not {segments!r}")
    return (measured - estimate(length_um, passives, temp)) / segments
