import math
from dataclasses import dataclass, field

from .. import gmid, kit
from .predict import (DROP_V, FINGER_UM, FIRST_OUTPUT_V, FOLD_V, POLY_EFFECTIVE_UM, predict_first_stage,
                      predict_second_stage_gain, tables, output_load)

# device lengths and the gm/ID that each device class is biased at in tt, 27 C
LENGTHS = {
    "pair": 0.5, "tail": 1.0, "sink": 2.0, "ncascode": 1.0, "top": 1.0, "pcascode": 0.5,
    "driver": 0.25, "load": 0.5, "cm_pair": 0.5,
}
GM_ID = {"tail": 16.0, "sink": 20.0, "ncascode": 20.0, "top": 17.0, "pcascode": 17.0,
         "driver": 21.0, "load": 15.0, "cm_pair": 15.0}



class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    unity_gain_hz: float
    edge_time_constant_s: float
    phase_margin_deg: float
    edge_output_v: float
    gain_db: float
    first_stage_db: float
    current_ua: float
    settle_ns: float
    settle_margin: float
    gain_margin_db: float
    pair_vsg_max_v: float
    pair_vsg_corner: tuple


@dataclass(frozen=True)
class Load:
    """Per side of the half circuit, in farads."""
    cin: float
    c1f: float
    summing: float
    output: float
    switches: float
    next_stage: float
    largest_step_v: float
    kick_v: float


@dataclass(frozen=True)
class Currents:
    tail_ua: float
    top_ratio: float
    ibias_ua: float
    replica_ua: float
    branch_ua: float
    cascode_bias_ua: float
    cm_tail_ua: float


@dataclass
class Sizes:
    fingers: dict
    lengths: dict
    second_stage_ua: float
    cc_side_um: float
    rz_um: float
    replica_resistor_um: float
    cascode_resistor_um: float
    currents: Currents
    notes: list = field(default_factory=list)
    # as the mirrors draw it, once the bias cell is drawn
    replica_ua: float = 0.0

    def width(self, name):
        return self.fingers[name] * FINGER_UM


def _fingers(current_a, id_w):
    count = max(1, math.ceil(current_a / (id_w * FINGER_UM) - 1e-9))
    return count + count % 2


def _density(table, name, vds, vsb=0.0):
    return table.by_gm_id(LENGTHS[name], GM_ID[name], vds, vsb).id_w


def size(targets, load, currents, nominal, pair_corner, worst, folder=gmid.FOLDER):
    """Sizes from the tables: nominal is (tt, 27), worst the corners whose edge time constant sets Cc."""
    nfet, pfet = tables(*nominal, folder=folder)
    fingers, notes = {}, []
    pair_ua = currents.tail_ua / 2
    top_ua = currents.top_ratio * pair_ua
    sink_ua = pair_ua + top_ua

    # input pair: the widest density that keeps its source-gate voltage at the cold skew corner
    _, cold_pfet = tables(*pair_corner, folder=folder)
    pair_limit = cold_pfet.at(LENGTHS["pair"], targets.pair_vsg_max_v, 1.2, 0.0).id_w
    fingers["pair"] = _fingers(pair_ua * 1e-6, pair_limit)
    notes.append(f"pair density limit {pair_limit * 1e6:.4f} uA/um for VSG {targets.pair_vsg_max_v:g} V "
                 f"at {pair_corner[0]}, {pair_corner[1]:g} C")
    fingers["replica"] = max(2, round(fingers["pair"] * currents.replica_ua / pair_ua))

    # first stage
    fingers["tail"] = _fingers(currents.tail_ua * 1e-6, _density(pfet, "tail", DROP_V))
    fingers["sink"] = _fingers(sink_ua * 1e-6, _density(nfet, "sink", FOLD_V))
    fingers["ncascode"] = _fingers(top_ua * 1e-6, _density(nfet, "ncascode", FIRST_OUTPUT_V - FOLD_V, FOLD_V))
    fingers["top"] = _fingers(top_ua * 1e-6, _density(pfet, "top", DROP_V))
    fingers["pcascode"] = _fingers(top_ua * 1e-6, _density(pfet, "pcascode", 0.5, DROP_V))
    fingers["cm_pair"] = max(2, _fingers(currents.cm_tail_ua / 2 * 1e-6, _density(nfet, "cm_pair", 0.5)))

    sizes = Sizes(fingers, dict(LENGTHS), 0.0, 0.0, 0.0, _drop_um(currents.replica_ua),
                  _drop_um(currents.cascode_bias_ua), currents, notes, currents.replica_ua)

    # Cc and the second stage depend on each other, so a few passes settle them
    output = output_load(load)
    cc = 0.8e-12
    for _ in range(4):
        sizes.second_stage_ua = math.ceil((output + cc) * currents.tail_ua / cc)
        fingers["driver"] = _fingers(sizes.second_stage_ua * 1e-6, _density(nfet, "driver", 0.8))
        fingers["load"] = _fingers(sizes.second_stage_ua * 1e-6, _density(pfet, "load", 0.8))
        allowed = []
        for corner in worst:
            first = predict_first_stage(sizes, load, corner, folder)
            second = predict_second_stage_gain(sizes, corner, folder)
            factor = second["a2_edge"] / (1 + second["a2_edge"])
            capacitance = targets.edge_time_constant_s * first["beta"] * first["gm1"] * factor
            allowed.append((capacitance / _mim_factor(corner.passives), corner.name))
        cc_drawn, limiting = min(allowed)
        sizes.cc_side_um = mim_side(cc_drawn)
        cc = kit.mim_capacitance(sizes.cc_side_um, sizes.cc_side_um, "nom")
    notes.append(f"Cc {cc * 1e15:.0f} fF, set by the edge time constant at {limiting}")

    # nulling resistor puts the zero on the output pole at tt
    driver = nfet.by_id_w(LENGTHS["driver"], sizes.second_stage_ua * 1e-6 / sizes.width("driver"), 0.8)
    gm2 = driver.gm * fingers["driver"]
    rz = (cc + output + first_output_capacitance(sizes, nominal, folder)) / (gm2 * cc)
    sizes.rz_um = round(rz / kit.poly_sheet("nom", 27.0) * POLY_EFFECTIVE_UM, 2)
    return sizes


def _drop_um(current_ua):
    """Length of a res_high_po that drops DROP_V at tt, 27 C with this current."""
    return round(DROP_V / (current_ua * 1e-6) / kit.poly_sheet("nom", 27.0) * POLY_EFFECTIVE_UM, 1)


def mim_side(capacitance):
    """The largest square MIM on a 10 nm grid that stays at or below the capacitance."""
    low, high = 1.0, 200.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if kit.mim_capacitance(middle, middle, "nom") > capacitance:
            high = middle
        else:
            low = middle
    return math.floor(low * 100 + 1e-6) / 100


def _mim_factor(passives):
    return kit.mim_capacitance(20, 20, passives) / kit.mim_capacitance(20, 20, "nom")


def first_output_capacitance(sizes, devices, folder=gmid.FOLDER):
    nfet, _ = tables(*devices, folder=folder)
    driver = nfet.by_id_w(sizes.lengths["driver"], sizes.second_stage_ua * 1e-6 / sizes.width("driver"), 0.8)
    # the cascode drains and the common-mode pair's gate add about 40 fF
    return driver.cgg * sizes.fingers["driver"] + 40e-15




def _mirror(current_ua, unit_ua):
    return max(1, round(current_ua / unit_ua))


def schematic(sizes, decoupling_um=31.6, cmfb=None, switches=None):
    """The sizes as humsig.ota.schematic draws them.

    Each diode that copies a device's density takes a whole number of that device's fingers, and the
    branch current follows from it, so that the copy is exact and only the long mirrors round.
    """
    f, lengths, currents = sizes.fingers, sizes.lengths, sizes.currents
    pair_ua = currents.tail_ua / 2
    top_ua = currents.top_ratio * pair_ua
    nunit = (pair_ua + top_ua) / f["sink"]
    punit = currents.tail_ua / f["tail"]
    device = lambda fingers, name: {"fingers": int(fingers), "l": lengths[name]}
    long_n = lambda current: {"fingers": _mirror(current, nunit), "l": lengths["sink"]}
    long_p = lambda current: {"fingers": _mirror(current, punit), "l": lengths["tail"]}

    def copy(name, current_ua, per_finger_ua):
        fingers = max(1, round(current_ua / per_finger_ua))
        return {"fingers": fingers, "l": lengths[name]}, fingers * per_finger_ua

    second = sizes.second_stage_ua
    vref1_diode, vref1_ua = copy("driver", currents.branch_ua, second / f["driver"])
    load_diode, load_ua = copy("load", currents.branch_ua, second / f["load"])
    ncascode_diode, ncascode_ua = copy("ncascode", currents.cascode_bias_ua, top_ua / f["ncascode"])
    pcascode_diode, pcascode_ua = copy("pcascode", currents.cascode_bias_ua, top_ua / f["pcascode"])
    unit = currents.ibias_ua / long_n(currents.ibias_ua)["fingers"]
    drawn_unit_p = long_n(currents.branch_ua)["fingers"] * unit / long_p(currents.branch_ua)["fingers"]
    sizes.replica_ua = long_n(currents.replica_ua)["fingers"] * unit
    sizes.replica_resistor_um = _drop_um(sizes.replica_ua)
    ncascode_drawn = long_p(ncascode_ua)["fingers"] * drawn_unit_p
    pcascode_drawn = long_n(pcascode_ua)["fingers"] * unit
    bias = {
        "reference": long_n(currents.ibias_ua),
        "tail_sink": long_n(currents.branch_ua),
        "tail_diode": long_p(currents.branch_ua),
        "replica": device(f["replica"], "pair"),
        "replica_sink": long_n(currents.replica_ua),
        "replica_resistor_um": sizes.replica_resistor_um,
        "vref1_source": long_p(vref1_ua),
        "vref1_diode": vref1_diode,
        "load_sink": long_n(load_ua),
        "load_diode": load_diode,
        "ncascode_source": long_p(ncascode_ua),
        "ncascode_diode": ncascode_diode,
        "ncascode_resistor_um": _drop_um(ncascode_drawn),
        "pcascode_diode": pcascode_diode,
        "pcascode_sink": long_n(pcascode_ua),
        "pcascode_resistor_um": _drop_um(pcascode_drawn),
        "decoupling_um": decoupling_um,
    }
    core = {name: device(f[name], name) for name in
            ("tail", "pair", "sink", "ncascode", "pcascode", "cm_pair", "driver", "load")}

    # the top sources must carry what the sinks leave over from the pair, as the mirrors draw them, or the
    # common-mode pairs sit unbalanced and the first stage's common mode moves by their offset
    tail = bias["tail_sink"]["fingers"] * unit * f["tail"] / bias["tail_diode"]["fingers"]
    needed = f["sink"] * unit - tail / 2
    cm_tail = max(2, round(currents.cm_tail_ua / unit))
    per_pair = cm_tail * unit
    best = None
    for diode in range(2, 13):
        top = max(2, round(diode * needed / per_pair))
        error = abs(top / diode * per_pair - needed) / needed
        if best is None or error < best[0] - 1e-9:
            best = (error, diode, top)
    _, diode, top = best
    core["top"] = {"fingers": top, "l": lengths["top"]}
    core["cm_tail"] = {"fingers": cm_tail, "l": lengths["sink"]}
    core["cm_diode"] = {"fingers": diode, "l": lengths["top"]}
    return {
        "bias": bias,
        "core": core,
        "compensation": {"capacitor_um": sizes.cc_side_um, "resistor_um": sizes.rz_um},
        "cmfb": cmfb or {"sense_um": 10.0, "refresh_um": 7.0},
        "switches": switches or {
            "input": {"fingers": 1, "finger_um": 1.0, "l": 0.15},
            "fold": {"fingers": 1, "finger_um": 2.0, "l": 0.15},
            "top": {"fingers": 1, "finger_um": 2.0, "l": 0.15},
            "cmfb": {"n": {"fingers": 1, "finger_um": 0.42, "l": 0.15},
                     "p": {"fingers": 1, "finger_um": 0.42, "l": 0.15}},
        },
    }
