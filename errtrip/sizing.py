# ----------------------------------------------------------------------------
# sizing.py : read and check a relay sizing file
# ----------------------------------------------------------------------------

import json
from pathlib import Path

DEVICES = {
    "M1": "sky130_fd_pr__nfet_g5v0d10v5",
    "M2": "sky130_fd_pr__nfet_g5v0d10v5",
    "M3": "sky130_fd_pr__pfet_g5v0d10v5",
    "M4": "sky130_fd_pr__pfet_g5v0d10v5",
    "M5": "sky130_fd_pr__pfet_g5v0d10v5",
    "M6": "sky130_fd_pr__nfet_g5v0d10v5",
    "MS": "sky130_fd_pr__nfet_g5v0d10v5",
    "MT": "sky130_fd_pr__nfet_g5v0d10v5",
}

# MOS capacitors, which carry no DC current and so stay out of the DC model
CAPACITORS = {
    "MC": "sky130_fd_pr__nfet_g5v0d10v5",
}
MOS = {**DEVICES, **CAPACITORS}

# The first slice started the core with a stack gated by VDD and had no
# sense device or pull-up. Later sizings switch the start-up off through MT.
OPTIONAL = ("MT", "RS")

# Sizings before the loop compensation have no MC.
COMPENSATION = "MC"
R1_MODELS = tuple(f"sky130_fd_pr__res_xhigh_po_{width}" for width in ("0p35", "0p69", "1p41", "2p85", "5p73"))
R2_MODELS = ("sky130_fd_pr__res_generic_nd__hv", "sky130_fd_pr__res_iso_pw")
RS_MODELS = R1_MODELS
RESISTORS = {"R1": R1_MODELS, "R2": R2_MODELS, "RS": RS_MODELS}

# thick-oxide bin edges in um
W_RANGE = (0.42, 100.0)
L_RANGE = (0.5, 20.0)


class SizingError(ValueError):
    pass


def _number(entry, key, name):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizingError(f"{name}: {key} must be a positive number, not {value!r}")
    return float(value)


def _count(entry, key, name):
    value = entry.get(key, 1)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{name}: {key} must be a whole number of 1 or more, not {value!r}")
    return value


def check(data):
    """The sizing with every device present and in range, or SizingError."""
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise SizingError("a sizing holds a table 'devices'")
    devices = data["devices"]
    missing = [name for name in (*DEVICES, *RESISTORS) if name not in devices and name not in OPTIONAL]
    if missing:
        raise SizingError(f"sizing lacks {', '.join(missing)}")
    unknown = [name for name in devices if name not in (*MOS, *RESISTORS)]
    if unknown:
        raise SizingError(f"sizing names unknown devices {', '.join(unknown)}")
    present = [name for name in OPTIONAL if name in devices]
    if present and len(present) != len(OPTIONAL):
        raise SizingError(f"a switched start-up needs {' and '.join(OPTIONAL)} together, not {present[0]} alone")
    checked = {}
    for name in MOS:
        if name not in devices:
            continue
        entry = devices[name]
        width, length = _number(entry, "w", name), _number(entry, "l", name)
        if not W_RANGE[0] <= width <= W_RANGE[1] or not L_RANGE[0] <= length <= L_RANGE[1]:
            raise SizingError(f"{name}: w {width:g} um, l {length:g} um is outside the kit's bins")
        checked[name] = {"w": width, "l": length, "copies": _count(entry, "copies", name), "stack": _count(entry, "stack", name)}
        if checked[name]["copies"] > 1 and checked[name]["stack"] > 1:
            raise SizingError(f"{name}: a device is either copied in parallel or stacked in series, not both")
    for name, models in RESISTORS.items():
        if name not in devices:
            continue
        entry = devices[name]
        if entry.get("model") not in models:
            raise SizingError(f"{name}: model must be one of {', '.join(models)}, not {entry.get('model')!r}")
        checked[name] = {"model": entry["model"], "l": _number(entry, "l", name), "segments": _count(entry, "segments", name)}
        # strings of segments in parallel, each string l long; one string unless the sizing says more
        if "parallel" in entry:
            checked[name]["parallel"] = _count(entry, "parallel", name)
        if "w" in entry:
            checked[name]["w"] = _number(entry, "w", name)
    return checked


def switched(sizes):
    """True where the start-up is switched off by the sense device MT."""
    return "MT" in sizes


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})") from None
    return check(data)
