import math
from dataclasses import dataclass, field

from .. import gmid, kit
from .predict import (DROP_V, FIRST_OUTPUT_V, FOLD_V, POLY_EFFECTIVE_UM, predict_first_stage,
                      predict_second_stage_gain, tables, output_load,
                      first_output_capacitance)

# device lengths and the gm/ID that each device class is biased at in tt, 27 C
LENGTHS = {
    "pair": 0.5, "tail": 1.0, "sink": 2.0, "ncascode": 1.0, "top": 1.0, "pcascode": 0.5,
    "driver": 0.25, "load": 1.0, "cm_pair": 0.5,
}
GM_ID = {"tail": 16.0, "sink": 20.0, "ncascode": 20.0, "top": 17.0, "pcascode": 17.0,
         "driver": 21.0, "load": 15.0, "cm_pair": 23.0}

# a bias branch that sets a current lands within 1 % of it, a diode that copies a density within 5 %
MIRROR_TOLERANCE = 0.01
COPY_TOLERANCE = 0.05
# the tail and the loads may grow by up to this factor so that their mirrors land exactly on a small branch
GROWTH = 1.25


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
    finger_um: float
    second_stage_ua: float
    cc_side_um: float
    rz_um: float
    replica_resistor_um: float
    currents: Currents
    notes: list = field(default_factory=list)
    # as the mirrors draw it, once the bias cell is drawn
    replica_ua: float = 0.0
    # current of a mirror output against its diode's, at tt
    drain_shares: dict = field(default_factory=dict)

    def width(self, name):
        return self.fingers[name] * self.finger_um


def fingers_for(current_a, id_w, finger_um):
    """The fewest whole fingers that keep the current density at or below id_w, one at least."""
    return max(1, math.ceil(current_a / (id_w * finger_um) - 1e-9))


def even(count):
    return count + count % 2


def _density(table, name, vds, vsb=0.0):
    return table.by_gm_id(LENGTHS[name], GM_ID[name], vds, vsb).id_w


def drain_share(table, length, density, vds):
    """Current of a mirror output at vds against that of its diode, at the diode's gate voltage and density."""
    vgs = 1.0
    for _ in range(40):
        point = table.by_id_w(length, density, min(vgs, table.grids["vds_v"][-1]))
        if abs(point.vgs - vgs) < 1e-6:
            break
        vgs = point.vgs
    return table.at(length, point.vgs, vds).id / table.at(length, point.vgs, point.vgs).id


def size(targets, load, currents, nominal, pair_corner, worst, finger_um, folder=gmid.FOLDER):
    """Sizes from the tables: nominal is (tt, 27), worst the corners whose edge time constant sets Cc."""
    nfet, pfet = tables(*nominal, finger_um, folder=folder)
    _fingers = lambda current_a, id_w: fingers_for(current_a, id_w, finger_um)
    fingers, notes = {}, []
    pair_ua = currents.tail_ua / 2
    top_ua = currents.top_ratio * pair_ua
    sink_ua = pair_ua + top_ua

    # input pair: the widest density that keeps its source-gate voltage at the cold skew corner, and an
    # even count a side, because each row of the pair is drawn ABBA
    _, cold_pfet = tables(*pair_corner, finger_um, folder=folder)
    pair_limit = cold_pfet.at(LENGTHS["pair"], targets.pair_vsg_max_v, 1.2, 0.0).id_w
    fingers["pair"] = even(_fingers(pair_ua * 1e-6, pair_limit))
    notes.append(f"pair density limit {pair_limit * 1e6:.4f} uA/um for VSG {targets.pair_vsg_max_v:g} V "
                 f"at {pair_corner[0]}, {pair_corner[1]:g} C")
    fingers["replica"] = max(2, round(fingers["pair"] * currents.replica_ua / pair_ua))

    # first stage
    fingers["tail"] = _fingers(currents.tail_ua * 1e-6, _density(pfet, "tail", DROP_V))
    fingers["sink"] = _fingers(sink_ua * 1e-6, _density(nfet, "sink", FOLD_V))
    fingers["ncascode"] = _fingers(top_ua * 1e-6, _density(nfet, "ncascode", FIRST_OUTPUT_V - FOLD_V, FOLD_V))
    fingers["top"] = _fingers(top_ua * 1e-6, _density(pfet, "top", DROP_V))
    fingers["pcascode"] = _fingers(top_ua * 1e-6, _density(pfet, "pcascode", 0.5, DROP_V))
    fingers["cm_pair"] = _fingers(currents.cm_tail_ua / 2 * 1e-6, _density(nfet, "cm_pair", 0.5))

    sizes = Sizes(fingers, dict(LENGTHS), finger_um, 0.0, 0.0, 0.0, _drop_um(currents.replica_ua), currents, notes,
                  currents.replica_ua)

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

    # the sinks, the tail, the top sources and the common-mode tails run at about 0.2 V across, while their
    # diodes hold their full gate voltage, so each carries a few per cent less than its ratio says
    vgs_driver = nfet.by_id_w(LENGTHS["driver"], sizes.second_stage_ua * 1e-6 / sizes.width("driver"), 0.8).vgs
    cm_pair = nfet.by_id_w(LENGTHS["cm_pair"], currents.cm_tail_ua / 2 * 1e-6 / sizes.width("cm_pair"), 0.5)
    sink_density = sink_ua * 1e-6 / sizes.width("sink")
    sizes.drain_shares = {
        "sink": drain_share(nfet, LENGTHS["sink"], sink_density, FOLD_V),
        "tail": drain_share(pfet, LENGTHS["tail"], currents.tail_ua * 1e-6 / sizes.width("tail"), DROP_V),
        "top": drain_share(pfet, LENGTHS["top"], top_ua * 1e-6 / sizes.width("top"), DROP_V),
        "cm_tail": drain_share(nfet, LENGTHS["sink"], sink_density, max(vgs_driver - cm_pair.vgs, 0.05)),
    }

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


def choose(target, choices, tolerance=0.0):
    """The choice (branch, ..., value) of least branch within tolerance of target, the closer first on a tie.

    Where no choice lies within, the closest is taken, the smaller branch first on a tie.
    """
    def rank(choice):
        error = abs(choice[-1] - target) / target
        if error <= tolerance + 1e-9:
            return (0, choice[0], error)
        return (1, round(error, 9), choice[0])

    return min(choices, key=rank)


def schematic(sizes, decoupling_um=31.6, cmfb=None, switches=None):
    """The sizes as humsig.ota.schematic draws them.

    Every branch of the bias cell takes a whole number of unit fingers of the ibias mirror, and every diode
    that copies a device's density a whole number of that device's fingers. Small integers are searched
    so that each ratio lands within a few per cent, because a rounded 1 uA branch can be 30 % off, and of
    those the one that spends the least branch current is drawn. The tail and the loads may grow by up to a
    quarter so that their mirrors land exactly at a small branch.
    """
    f, lengths, currents = sizes.fingers, sizes.lengths, sizes.currents
    pair_ua = currents.tail_ua / 2
    top_ua = currents.top_ratio * pair_ua
    reference = max(2, round(currents.ibias_ua / ((pair_ua + top_ua) / f["sink"])))
    unit = currents.ibias_ua / reference
    device = lambda fingers, name: {"fingers": int(fingers), "finger_um": sizes.finger_um, "l": lengths[name]}
    small = range(1, 13)

    grown = lambda name: range(f[name], math.floor(f[name] * GROWTH + 1e-9) + 1)

    # tail gate: a sink of k units into a pmos diode of the tail's density
    sinks, diode, f["tail"], tail = choose(currents.tail_ua, ((k, d, t, t * k * unit / d) for t in grown("tail")
                                                             for k in range(1, 7) for d in small), MIRROR_TOLERANCE)
    punit = sinks * unit / diode
    bias = {"reference": device(reference, "sink"),
            "tail_sink": device(sinks, "sink"),
            "tail_diode": device(diode, "tail")}

    # second-stage loads, the mirror that sets the class-A current, with two diode fingers at least
    sinks, diode, f["load"], second = choose(sizes.second_stage_ua,
                                             ((k, d, l, l * k * unit / d) for l in grown("load") for k in range(1, 7)
                                              for d in range(2, 13)), MIRROR_TOLERANCE)
    bias["load_sink"] = device(sinks, "sink")
    bias["load_diode"] = device(diode, "load")

    # vref1 copies the drivers' density at that current
    density = second / f["driver"]
    sources, diode, _ = choose(density, ((k, d, k * punit / d) for k in small for d in range(1, 7)), COPY_TOLERANCE)
    bias["vref1_source"] = device(sources, "tail")
    bias["vref1_diode"] = device(diode, "driver")

    # replica of one pair device, and the resistor that drops 0.2 V at its current
    density = tail / 2 / f["pair"]
    sinks, replica, _ = choose(density, ((k, d, k * unit / d) for k in range(2, 9) for d in range(2, 25)),
                               COPY_TOLERANCE)
    sizes.replica_ua = sinks * unit
    sizes.replica_resistor_um = _drop_um(sizes.replica_ua)
    sizes.fingers["replica"] = replica
    bias.update({"replica": device(replica, "pair"),
                 "replica_sink": device(sinks, "sink"),
                 "replica_resistor_um": sizes.replica_resistor_um})

    # cascode gates, each a diode of its cascode's density above or below a 0.2 V drop
    sinks_top = f["sink"] * unit - tail / 2
    sources, diode, _ = choose(sinks_top / f["ncascode"],
                               ((k, d, k * punit / d) for k in range(1, 9) for d in range(1, 5)), COPY_TOLERANCE)
    bias.update({"ncascode_source": device(sources, "tail"),
                 "ncascode_diode": device(diode, "ncascode"),
                 "ncascode_resistor_um": _drop_um(sources * punit)})
    sinks, diode, _ = choose(sinks_top / f["pcascode"],
                             ((k, d, k * unit / d) for k in range(1, 5) for d in range(1, 7)), COPY_TOLERANCE)
    bias.update({"pcascode_diode": device(diode, "pcascode"),
                 "pcascode_sink": device(sinks, "sink"),
                 "pcascode_resistor_um": _drop_um(sinks * unit),
                 "decoupling_um": decoupling_um})

    core = {name: device(f[name], name) for name in
            ("tail", "pair", "sink", "ncascode", "pcascode", "cm_pair", "driver", "load")}

    # the top sources must carry what the sinks leave over from the pair, as the mirrors draw them, or the
    # common-mode pairs sit unbalanced and the first stage's common mode moves by their offset. A few per
    # cent of error already moves the summing-node common mode by several millivolts, so each mirror is
    # taken at its share of its diode's current.
    shares = sizes.drain_shares
    cm_tail = max(2, round(currents.cm_tail_ua / unit))
    left = f["sink"] * unit * shares["sink"] - tail * shares["tail"] / 2
    per_pair = cm_tail * unit * shares["cm_tail"] * shares["top"]
    # of the ratios within 1 %, the one nearest the sized width keeps the top sources' density
    ratios = [(d, max(2, round(d * left / per_pair))) for d in range(2, 13)]
    close = [(d, top) for d, top in ratios if abs(top / d * per_pair - left) <= 0.01 * left]
    if close:
        diode, top = min(close, key=lambda pair: abs(pair[1] - f["top"]))
    else:
        diode, top, _ = choose(left, ((d, top, top / d * per_pair) for d, top in ratios))
    core["top"] = device(top, "top")
    core["cm_tail"] = device(cm_tail, "sink")
    core["cm_diode"] = device(diode, "top")
    return {
        "bias": bias,
        "core": core,
        "compensation": {"capacitor_um": sizes.cc_side_um, "resistor_um": sizes.rz_um},
        "cmfb": cmfb or {"sense_um": 7.0, "refresh_um": 5.0},
        "switches": switches or {
            "input": {"fingers": 1, "finger_um": 1.0, "l": 0.15},
            "fold": {"fingers": 1, "finger_um": 2.0, "l": 0.15},
            "top": {"fingers": 1, "finger_um": 2.0, "l": 0.15},
            "cmfb": {"n": {"fingers": 1, "finger_um": 1.0, "l": 0.15},
                     "p": {"fingers": 1, "finger_um": 2.0, "l": 0.15}},
            # at 1 um the first-stage short let the outputs drift 10 mV from vcm_out in reset at ss, -40 C
            "reset": {"fingers": 1, "finger_um": 4.0, "l": 0.15},
            # the CMFB reference's short stays small: at 4 um its release stalled the gain bench at tight tolerances
            "reset_cmfb": {"fingers": 1, "finger_um": 1.0, "l": 0.15},
        },
    }
