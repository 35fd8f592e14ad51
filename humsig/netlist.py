from . import plan as plans

MIM = "sky130_fd_pr__cap_mim_m3_1"


def caps_subcircuit(plan):
    side = f"{plan.side_um:.2f}"
    lines = [f".subckt {plan.cell} {' '.join(plans.PORTS)}"]
    # one instance a unit, top plate first, so that LVS compares unit by unit
    for index, unit in enumerate(plan.units):
        lines.append(f"XC{index} {unit.top} {unit.bottom} {MIM} w={side} l={side}")
    lines.append(f".ends {plan.cell}")
    return "\n".join(lines) + "\n"


def write(plan, path):
    text = f"* {plan.cell}: written by humsig.netlist from the placement plan\n" + caps_subcircuit(plan)
    with open(path, "w") as handle:
        handle.write(text)


def mos(tag, device, drain, gate, source, bulk):
    """One kit instance per finger, alternating drain and source as the generator's shared diffusion does.

    The kit's models pick their bin by the total width, so w=total with nf>1 would not
    simulate as the drawn fingers do; LVS merges the fingers back into one device.
    """
    lines = []
    for index in range(device.fingers):
        one, two = (drain, source) if index % 2 == 0 else (source, drain)
        lines.append(f"X{tag}_{index} {one} {gate} {two} {bulk} {device.model} "
                     f"w={device.finger_um:g} l={device.l:g} nf=1")
    return lines
