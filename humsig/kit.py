import os
import re
from pathlib import Path


class KitError(RuntimeError):
    pass




def pdk_root():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / pdk
    if not path.is_dir():
        raise KitError(f"process kit not found at {path}")
    return path


def model_library():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library not found at {path}")
    return path


_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")


def _corner_parameters(passives, kind, names):
    if passives not in ("nom", "high", "low"):
        raise KitError(f"unknown passives corner '{passives}'")
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / f"parameters_{kind}_{passives}.spice"
    try:
        text = path.read_text()
    except OSError:
        raise KitError(f"{kind} parameters not found at {path}") from None

    # the kit writes each value as {nominal + corner_factor*shift}; corner_factor is 1 in every corner
    found = {}
    for line in text.splitlines():
        match = _PARAM.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2)) + float(match.group(3))
    missing = set(names) - found.keys()
    if missing:
        raise KitError(f"{path}: cannot read {', '.join(sorted(missing))}")
    return found


_TC = re.compile(r"^\.param\s+(tc[12]sky130_fd_pr__res_generic_pobody)\s*=\s*([-+0-9.eE]+)")


def poly_sheet(passives="nom", temp=27.0):
    """Sheet resistance (ohm/sq) of res_high_po at a passives corner and temperature."""
    sheet = _corner_parameters(passives, "res", ("sw_sky130_fd_pr__res_high_po_rs",))["sw_sky130_fd_pr__res_high_po_rs"]
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
    try:
        text = path.read_text()
    except OSError:
        raise KitError(f"resistor models not found at {path}") from None
    found = {}
    for line in text.splitlines():
        match = _TC.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if len(found) != 2:
        raise KitError(f"{path}: cannot read the temperature coefficients of the poly body")
    # the model's nominal temperature for the body is 30 C
    delta = temp - 30.0
    return sheet * (1 + found["tc1sky130_fd_pr__res_generic_pobody"] * delta
                    + found["tc2sky130_fd_pr__res_generic_pobody"] * delta ** 2)


def mim_parameters(passives="nom"):
    """Area capacitance (F/um2) and edge bias (um) of cap_mim_m3_1 at a passives corner."""
    found = _corner_parameters(passives, "cap", ("sw_cap_mim_ca", "sw_cap_mim_dw"))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_capacitance(width_um, length_um, passives="nom"):
    area_cap, edge_bias = mim_parameters(passives)
    return area_cap * (width_um + edge_bias) * (length_um + edge_bias)


def header(process, temp, vdd=None, passives="nom", seed=None):
    """Model lines for one corner, built from the combined library's parts as its .lib sections are."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"unknown process corner '{process}'")
    rescap = {"nom": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
    if passives not in rescap:
        raise KitError(f"unknown passives corner '{passives}'")
    name, word = rescap[passives]
    combined = model_library().parent
    parts = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{name}.spice",
        f"continuous/parameters_cap_{name}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{word}__cap_{word}.spice",
        f"rescap/res_{word}__cap_{word}__lin.spice",
    ]
    missing = [part for part in parts if not (combined / part).is_file()]
    if missing:
        raise KitError(f"model files not found under {combined}: {', '.join(missing)}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / part}" for part in parts]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"
