import math
import tomllib
from pathlib import Path

from ..layout import resistor as resistors
from ..layout.layers import DBU, GRID

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = resistors.MODEL

# contacted diffusion beside each finger, as the device generator draws it
DIFFUSION_UM = 0.29
# resistors are folded into segments of at most this length, about the height of the decoupling MIM;
# the kit adds a contact resistance each segment, so there are as few as the grid allows
SEGMENT_UM = 31.0

BIAS_PORTS = "ibias vcm_in vbp vbnc vbpc vref1 vbp2 vdd vss"
CORE_PORTS = "inp inn outp outn vbn vbp vbnc vbpc vref1 vbp2 vcm_out ch chb p1 p1b p2 p2b rst vdd vss"
TOP_PORTS = "inp inn outp outn vcm_in vcm_out ibias ch chb p1 p1b p2 p2b rst vdd vss"


class SchematicError(ValueError):
    pass


def _mos(name, kind, drain, gate, source, bulk, device):
    """One kit device per finger, as the extracted layout holds it.

    The kit's models pick their bin by the total width, so a single w=16 nf=8 device
    does not simulate as eight 2 um fingers do.
    """
    if "finger_um" not in device:
        raise SchematicError(f"{name}: the sizes give no finger_um")
    finger = device["finger_um"]
    length = device["l"]
    area = finger * DIFFUSION_UM
    perimeter = 2 * (finger + DIFFUSION_UM)
    model = NFET if kind == "n" else PFET
    suffix = [""] if device["fingers"] == 1 else [f"_{index}" for index in range(device["fingers"])]
    return "\n".join(f"X{name}{tag} {drain} {gate} {source} {bulk} {model} w={finger:g} l={length:g} nf=1 "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}" for tag in suffix)


def _mim(name, top, bottom, side_um):
    return f"X{name} {top} {bottom} {MIM} w={side_um:g} l={side_um:g}"


def resistor(length_um):
    """The fewest segments of at most SEGMENT_UM that each fall on the manufacturing grid."""
    try:
        total = round(length_um / DBU)
        if abs(total - length_um / DBU) > 1e-6 or total <= 0:
            raise SchematicError(f"resistor length {length_um} um is not a whole number of nm")
    except TypeError:
        raise SchematicError(f"resistor length {length_um!r} is not a number") from None
    first = max(1, math.ceil(length_um / SEGMENT_UM - 1e-9))
    for segments in range(first, first + 16):
        if total % (segments * GRID) == 0:
            return resistors.Resistor(length_um, segments)
    raise SchematicError(f"resistor length {length_um} um splits into no segments on the {GRID * DBU:g} um grid")


def _poly(name, one, two, bulk, length_um):
    return "\n".join(resistors.netlist(name, resistor(length_um), one, two, bulk))


def _nswitch(name, one, two, gate, size):
    return _mos(name, "n", one, gate, two, "vss", size)


def _pswitch(name, one, two, gate, size):
    return _mos(name, "p", one, gate, two, "vdd", size)


def _gate(name, one, two, on, off, size):
    return [_nswitch(f"{name}n", one, two, on, size["n"]), _pswitch(f"{name}p", one, two, off, size["p"])]


def bias(sizes):
    d = sizes["bias"]
    lines = [f".subckt int1_bias {BIAS_PORTS}"]
    lines.append(_mos("MBIN", "n", "ibias", "ibias", "vss", "vss", d["reference"]))

    # tail gate
    lines.append(_mos("MBTS", "n", "vbp", "ibias", "vss", "vss", d["tail_sink"]))
    lines.append(_mos("MBTD", "p", "vbp", "vbp", "vdd", "vdd", d["tail_diode"]))

    # vcm_in replica: one input device above a tail replica
    lines.append(_poly("RREP", "vdd", "rep_source", "vss", d["replica_resistor_um"]))
    lines.append(_mos("MREP", "p", "vcm_in", "vcm_in", "rep_source", "rep_source", d["replica"]))
    lines.append(_mos("MREPS", "n", "vcm_in", "ibias", "vss", "vss", d["replica_sink"]))

    # second-stage references
    lines.append(_mos("MBRS", "p", "vref1", "vbp", "vdd", "vdd", d["vref1_source"]))
    lines.append(_mos("MBRD", "n", "vref1", "vref1", "vss", "vss", d["vref1_diode"]))
    lines.append(_mos("MBLS", "n", "vbp2", "ibias", "vss", "vss", d["load_sink"]))
    lines.append(_mos("MBLD", "p", "vbp2", "vbp2", "vdd", "vdd", d["load_diode"]))

    # cascode gates, each a diode above or below a replica drop
    lines.append(_mos("MBCNS", "p", "vbnc", "vbp", "vdd", "vdd", d["ncascode_source"]))
    lines.append(_mos("MBCND", "n", "vbnc", "vbnc", "cn_drop", "vss", d["ncascode_diode"]))
    lines.append(_poly("RCN", "cn_drop", "vss", "vss", d["ncascode_resistor_um"]))
    lines.append(_poly("RCP", "vdd", "cp_drop", "vss", d["pcascode_resistor_um"]))
    lines.append(_mos("MBCPD", "p", "vbpc", "vbpc", "cp_drop", "vdd", d["pcascode_diode"]))
    lines.append(_mos("MBCPS", "n", "vbpc", "ibias", "vss", "vss", d["pcascode_sink"]))
    lines.append(".ends int1_bias")
    return lines


def core(sizes):
    d = sizes["core"]
    s = sizes["switches"]
    lines = [f".subckt int1_ota_core {CORE_PORTS}"]

    # input chopper at the pair gates
    lines += [_nswitch("SIPA", "inp", "gp", "ch", s["input"]), _nswitch("SIPB", "inp", "gn", "chb", s["input"]),
              _nswitch("SINA", "inn", "gn", "ch", s["input"]), _nswitch("SINB", "inn", "gp", "chb", s["input"])]

    # input pair, n-well on the common source
    lines.append(_mos("MTAIL", "p", "tail", "vbp", "vdd", "vdd", d["tail"]))
    lines.append(_mos("MINP", "p", "fp", "gp", "tail", "tail", d["pair"]))
    lines.append(_mos("MINN", "p", "fn", "gn", "tail", "tail", d["pair"]))

    # folding sinks and the chopper to the cascode sources
    lines.append(_mos("MSINKP", "n", "fp", "vbn", "vss", "vss", d["sink"]))
    lines.append(_mos("MSINKN", "n", "fn", "vbn", "vss", "vss", d["sink"]))
    lines += [_nswitch("SFPA", "fp", "cnp", "ch", s["fold"]), _nswitch("SFPB", "fp", "cnn", "chb", s["fold"]),
              _nswitch("SFNA", "fn", "cnn", "ch", s["fold"]), _nswitch("SFNB", "fn", "cnp", "chb", s["fold"])]
    lines.append(_mos("MNCP", "n", "o1n", "vbnc", "cnp", "vss", d["ncascode"]))
    lines.append(_mos("MNCN", "n", "o1p", "vbnc", "cnn", "vss", d["ncascode"]))

    # chopped current sources above the pmos cascodes
    lines.append(_mos("MTOPA", "p", "ta", "vtop", "vdd", "vdd", d["top"]))
    lines.append(_mos("MTOPB", "p", "tb", "vtop", "vdd", "vdd", d["top"]))
    lines += [_pswitch("STAP", "ta", "cpp", "chb", s["top"]), _pswitch("STAN", "ta", "cpn", "ch", s["top"]),
              _pswitch("STBN", "tb", "cpn", "chb", s["top"]), _pswitch("STBP", "tb", "cpp", "ch", s["top"])]
    lines.append(_mos("MPCP", "p", "o1n", "vbpc", "cpp", "vdd", d["pcascode"]))
    lines.append(_mos("MPCN", "p", "o1p", "vbpc", "cpn", "vdd", d["pcascode"]))

    # local common-mode loop of the first stage, whose reference the cmfb moves
    lines.append(_mos("MCMTA", "n", "cma", "vbn", "vss", "vss", d["cm_tail"]))
    lines.append(_mos("MCMTB", "n", "cmb", "vbn", "vss", "vss", d["cm_tail"]))
    # the sensing halves drain into a diode like the reference halves, so both see the same drain voltage
    lines.append(_mos("MCMPA", "n", "vdump", "o1p", "cma", "vss", d["cm_pair"]))
    lines.append(_mos("MCMRA", "n", "vtop", "vcmfb", "cma", "vss", d["cm_pair"]))
    lines.append(_mos("MCMPB", "n", "vdump", "o1n", "cmb", "vss", d["cm_pair"]))
    lines.append(_mos("MCMRB", "n", "vtop", "vcmfb", "cmb", "vss", d["cm_pair"]))
    lines.append(_mos("MCMD", "p", "vtop", "vtop", "vdd", "vdd", d["cm_diode"]))
    lines.append(_mos("MCMDD", "p", "vdump", "vdump", "vdd", "vdd", d["cm_diode"]))

    # second stage
    lines.append(_mos("MDRP", "n", "outp", "o1p", "vss", "vss", d["driver"]))
    lines.append(_mos("MDRN", "n", "outn", "o1n", "vss", "vss", d["driver"]))
    lines.append(_mos("MLDP", "p", "outp", "vbp2", "vdd", "vdd", d["load"]))
    lines.append(_mos("MLDN", "p", "outn", "vbp2", "vdd", "vdd", d["load"]))

    # miller compensation with nulling resistors
    comp = sizes["compensation"]
    lines.append(_poly("RZP", "o1p", "zp", "vss", comp["resistor_um"]))
    lines.append(_mim("CCP", "zp", "outp", comp["capacitor_um"]))
    lines.append(_poly("RZN", "o1n", "zn", "vss", comp["resistor_um"]))
    lines.append(_mim("CCN", "zn", "outn", comp["capacitor_um"]))

    # switched-capacitor common-mode feedback onto the first stage's reference, one refresh set for each phase
    cm = sizes["cmfb"]
    lines.append(_mim("CSP", "vcmfb", "outp", cm["sense_um"]))
    lines.append(_mim("CSN", "vcmfb", "outn", cm["sense_um"]))
    for side in ("p", "n"):
        out = f"out{side}"
        for phase, other in (("1", "2"), ("2", "1")):
            top, bottom = f"r{phase}{side}t", f"r{phase}{side}b"
            lines.append(_mim(f"CR{phase}{side.upper()}", top, bottom, cm["refresh_um"]))
            lines += _gate(f"SR{phase}{side.upper()}A", top, "vref1", f"p{phase}", f"p{phase}b", s["cmfb"])
            lines += _gate(f"SR{phase}{side.upper()}B", bottom, "vcm_out", f"p{phase}", f"p{phase}b", s["cmfb"])
            lines += _gate(f"SR{phase}{side.upper()}C", top, "vcmfb", f"p{other}", f"p{other}b", s["cmfb"])
            lines += _gate(f"SR{phase}{side.upper()}D", bottom, out, f"p{other}", f"p{other}b", s["cmfb"])

    # reset: an offset would otherwise drive the open-loop stage apart and leave charge on C1f,
    # and vcmfb, which has no dc path, starts from the nominal reference
    lines.append(_nswitch("SRSTO", "o1p", "o1n", "rst", s["reset"]))
    lines.append(_nswitch("SRSTC", "vcmfb", "vref1", "rst", s["reset_cmfb"]))
    lines.append(".ends int1_ota_core")
    return lines


def top(sizes):
    lines = [f".subckt int1_ota {TOP_PORTS}"]
    lines.append("XBIAS ibias vcm_in vbp vbnc vbpc vref1 vbp2 vdd vss int1_bias")
    lines.append("XCORE inp inn outp outn ibias vbp vbnc vbpc vref1 vbp2 vcm_out ch chb p1 p1b p2 p2b rst vdd vss "
                 "int1_ota_core")
    lines.append(_mim("CVCM", "vcm_in", "vss", sizes["bias"]["decoupling_um"]))
    lines.append(".ends int1_ota")
    return lines


def write(sizes, path, note=""):
    lines = [f"* int1_ota, written by humsig.ota from its sizes{note}"]
    lines += bias(sizes) + [""] + core(sizes) + [""] + top(sizes)
    Path(path).write_text("\n".join(lines) + "\n")


def load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SchematicError(f"cannot read sizes from {path}: {error}") from None
