import math

from .. import gmid, kit

POLY_WIDTH_UM = 0.35
# the kit narrows a 0.35 um res_high_po body by its etch bias and a current-crowding term
POLY_EFFECTIVE_UM = POLY_WIDTH_UM - 0.001 - 0.0672 * (0.69 - POLY_WIDTH_UM)
EDGE_V = 1.46

# first-stage node voltages at which the devices are read
DROP_V = 0.2
FOLD_V = 0.2
FIRST_OUTPUT_V = 0.65


def tables(process, temp, width_um, folder=gmid.FOLDER):
    return (gmid.Table.load("nfet_01v8", process, temp, width_um, folder),
            gmid.Table.load("pfet_01v8", process, temp, width_um, folder))


def _resistance(length_um, corner):
    return kit.poly_sheet(corner.passives, corner.temp) * length_um / POLY_EFFECTIVE_UM


def vcm_in(sizes, corner, folder=gmid.FOLDER):
    """VDD less the replica's source-gate voltage and the drop across its resistor."""
    _, pfet = tables(*corner.devices, sizes.finger_um, folder=folder)
    current = sizes.replica_ua * 1e-6
    drop = current * _resistance(sizes.replica_resistor_um, corner)
    density = current / sizes.width("replica")

    # the replica is a diode, so its source-drain voltage is its source-gate voltage
    vsg = 1.0
    for _ in range(30):
        point = pfet.by_id_w(sizes.lengths["pair"], density, min(vsg, 1.95))
        if abs(point.vgs - vsg) < 1e-6:
            break
        vsg = point.vgs
    return corner.vdd - drop - point.vgs, point.vgs, drop


def predict_first_stage(sizes, load, corner, folder=gmid.FOLDER, pair_fingers=None):
    nfet, pfet = tables(*corner.devices, sizes.finger_um, folder=folder)
    currents = sizes.currents
    pair_a = currents.tail_ua / 2 * 1e-6
    top_a = currents.top_ratio * pair_a
    pair_fingers = pair_fingers or sizes.fingers["pair"]
    level, _, _ = vcm_in(sizes, corner, folder)

    pair = pfet.by_id_w(sizes.lengths["pair"], pair_a / (pair_fingers * sizes.finger_um), 1.0)
    source = level + pair.vgs
    pair = pfet.by_id_w(sizes.lengths["pair"], pair_a / (pair_fingers * sizes.finger_um), source - FOLD_V)
    sink = nfet.by_id_w(sizes.lengths["sink"], (pair_a + top_a) / sizes.width("sink"), FOLD_V)
    ncascode = nfet.by_id_w(sizes.lengths["ncascode"], top_a / sizes.width("ncascode"),
                            FIRST_OUTPUT_V - FOLD_V, FOLD_V)
    top = pfet.by_id_w(sizes.lengths["top"], top_a / sizes.width("top"), DROP_V)
    pcascode = pfet.by_id_w(sizes.lengths["pcascode"], top_a / sizes.width("pcascode"),
                            corner.vdd - DROP_V - FIRST_OUTPUT_V, DROP_V)
    tail_vsd = corner.vdd - source
    tail = pfet.by_id_w(sizes.lengths["tail"], 2 * pair_a / sizes.width("tail"), max(tail_vsd, 0.025))

    gm1 = pair.gm * pair_fingers
    fold = 1 / (sink.gds * sizes.fingers["sink"] + pair.gds * pair_fingers)
    down = (1 + (ncascode.gm + ncascode.gmbs) / ncascode.gds) * fold
    up = (1 + (pcascode.gm + pcascode.gmbs) / pcascode.gds) / (top.gds * sizes.fingers["top"])
    rout = down * up / (down + up)

    pair_cap = pair.cgg * pair_fingers
    summing = load.summing + load.switches + pair_cap
    beta = load.c1f / (load.c1f + load.cin + summing)
    return {
        "vcm_in": level, "vsg": pair.vgs, "tail_vsd": tail_vsd, "tail_vdsat": tail.vdsat,
        "gm1": gm1, "gm_id_pair": pair.gm_id, "rout1": rout, "a1_db": 20 * math.log10(gm1 * rout),
        "beta": beta, "pair_cap": pair_cap, "sink_vdsat": sink.vdsat,
    }


def predict_second_stage_gain(sizes, corner, folder=gmid.FOLDER, swing_v=None, vcm_out=0.8):
    """Gain of one side at mid-swing and with its output at the swing edge near each rail."""
    nfet, pfet = tables(*corner.devices, sizes.finger_um, folder=folder)
    current = sizes.second_stage_ua * 1e-6
    length_driver, length_load = sizes.lengths["driver"], sizes.lengths["load"]
    drivers, loads = sizes.fingers["driver"], sizes.fingers["load"]
    half = (swing_v if swing_v is not None else EDGE_V) / 2
    bias = pfet.by_id_w(length_load, current / sizes.width("load"), corner.vdd - vcm_out)

    def gain(vout):
        # the cmfb holds the load's gate, so near vdd the load leaves saturation and the driver follows
        upper = pfet.at(length_load, bias.vgs, corner.vdd - vout)
        driver = nfet.by_id_w(length_driver, upper.id * loads / sizes.width("driver"), vout)
        return driver.gm * drivers / (driver.gds * drivers + upper.gds * loads)

    low, high = gain(vcm_out - half), gain(vcm_out + half)
    return {"a2_mid": gain(vcm_out), "a2_low": low, "a2_high": high, "a2_edge": min(low, high)}




def _gain_db(value):
    return 20 * math.log10(value)


def figures(sizes, load, corner, folder=gmid.FOLDER, pair_fingers=None, vcm_out=0.8):
    """The sizing's own estimate of each figure that the benches measure, at one corner."""
    first = predict_first_stage(sizes, load, corner, folder, pair_fingers)
    a1 = 10 ** (first["a1_db"] / 20)
    nfet, _ = tables(*corner.devices, sizes.finger_um, folder=folder)

    # differential gain is the first stage's times the mean of the two sides' second stages
    row = predict_second_stage_gain(sizes, corner, folder, swing_v=0.71, vcm_out=vcm_out)
    edge = predict_second_stage_gain(sizes, corner, folder, swing_v=EDGE_V, vcm_out=vcm_out)
    gain_min = a1 * (row["a2_low"] + row["a2_high"]) / 2
    gain_edge = a1 * (edge["a2_low"] + edge["a2_high"]) / 2

    cc = kit.mim_capacitance(sizes.cc_side_um, sizes.cc_side_um, corner.passives)
    gm1, beta = first["gm1"], first["beta"]
    unity = gm1 / (2 * math.pi * cc)
    tau_mid = cc / (beta * gm1) * (1 + row["a2_mid"]) / row["a2_mid"]
    tau_edge = cc / (beta * gm1) * (1 + edge["a2_edge"]) / edge["a2_edge"]

    # second pole, nulling zero and the pole of the resistor with the first-stage output
    current = sizes.second_stage_ua * 1e-6
    driver = nfet.by_id_w(sizes.lengths["driver"], current / sizes.width("driver"), vcm_out)
    gm2 = driver.gm * sizes.fingers["driver"]
    first_output = first_output_capacitance(sizes, corner.devices, folder, vcm_out)
    output = output_load(load)
    rz = _resistance(sizes.rz_um, corner)
    crossover = beta * unity
    pole2 = gm2 * cc / (2 * math.pi * (first_output * output + cc * (first_output + output)))
    pole3 = 1 / (2 * math.pi * rz * first_output)
    margin = 90 - math.degrees(math.atan(crossover / pole2)) - math.degrees(math.atan(crossover / pole3))
    if rz * gm2 > 1:
        margin += math.degrees(math.atan(crossover * 2 * math.pi * cc * (rz - 1 / gm2)))
    else:
        margin -= math.degrees(math.atan(crossover * 2 * math.pi * cc * (1 / gm2 - rz)))

    # slewing at the slower of the Miller and pull-up rates, then linear settling to 0.1 % of the step
    slew = min(sizes.currents.tail_ua * 1e-6 / cc, current / (output + cc))
    travel = load.largest_step_v + load.kick_v
    linear_start = slew * tau_edge
    settle = max(0.0, travel - linear_start) / slew
    settle += tau_edge * math.log(min(travel, linear_start) / (1e-3 * load.largest_step_v))

    return {
        "vcm_in_v": first["vcm_in"], "tail_vsd_v": first["tail_vsd"], "pair_vsg_v": first["vsg"],
        "first_stage_db": first["a1_db"], "gain_min_db": _gain_db(gain_min), "gain_edge_db": _gain_db(gain_edge),
        "ugf_mhz": unity / 1e6, "tau_mid_ns": tau_mid * 1e9, "tau_edge_ns": tau_edge * 1e9,
        "pm_deg": margin, "slew_v_us": slew / 1e6, "settle_ns": settle * 1e9,
    }


def first_output_capacitance(sizes, devices, folder=gmid.FOLDER, vcm_out=0.8):
    nfet, _ = tables(*devices, sizes.finger_um, folder=folder)
    driver = nfet.by_id_w(sizes.lengths["driver"], sizes.second_stage_ua * 1e-6 / sizes.width("driver"), vcm_out)
    # the cascode drains and the common-mode pair's gate add about 40 fF
    return driver.cgg * sizes.fingers["driver"] + 40e-15


def output_load(load):
    # C1f in series with what the summing node holds, beside the wiring and the next stage
    summing = load.cin + load.summing + load.switches
    return load.output + load.next_stage + load.c1f * summing / (load.c1f + summing)


def supply_ua(sizes, drawn):
    """Current from vdd at tt, ibias included, from the branch currents that the schematic draws."""
    currents = sizes.currents
    first = currents.tail_ua * (1 + currents.top_ratio)
    second = 2 * sizes.second_stage_ua
    bias = drawn["bias"]
    nunit = (currents.tail_ua / 2 * (1 + currents.top_ratio)) / sizes.fingers["sink"]
    sinks = sum(bias[name]["fingers"] for name in ("tail_sink", "replica_sink", "load_sink", "pcascode_sink"))
    punit = currents.tail_ua / sizes.fingers["tail"]
    sources = sum(bias[name]["fingers"] for name in ("vref1_source", "ncascode_source"))
    cm = 2 * drawn["core"]["cm_tail"]["fingers"] * nunit
    return currents.ibias_ua + first + second + sinks * nunit + sources * punit + cm
