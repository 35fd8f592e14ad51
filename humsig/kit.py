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


def mim_parameters(passives="nom"):
    """Area capacitance (F/um2) and edge bias (um) of cap_mim_m3_1 at a passives corner."""
    if passives not in ("nom", "high", "low"):
        raise KitError(f"unknown passives corner '{passives}'")
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{passives}.spice"
    try:
        text = path.read_text()
    except OSError:
        raise KitError(f"MIM parameters not found at {path}") from None

    # the kit writes each value as {nominal + corner_factor*shift}; corner_factor is 1 in every corner
    found = {}
    for line in text.splitlines():
        match = _PARAM.match(line.strip())
        if match and match.group(1) in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            found[match.group(1)] = float(match.group(2)) + float(match.group(3))
    missing = {"sw_cap_mim_ca", "sw_cap_mim_dw"} - found.keys()
    if missing:
        raise KitError(f"{path}: cannot read {', '.join(sorted(missing))}")
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_capacitance(width_um, length_um, passives="nom"):
    area_cap, edge_bias = mim_parameters(passives)
    return area_cap * (width_um + edge_bias) * (length_um + edge_bias)
