# ----------------------------------------------------------------------------
# kit.py : the kit's own ngspice library in place of signoff's
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

KITS = ("sky130",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"typ": "typical", "low": "low", "high": "high"}

# parameters that signoff's combined sections set for themselves
SECTION_PARAMETERS = {"mc_mm_switch", "mc_pr_switch", "corner_factor", "process_mc_factor", "mismatch_factor"}


class KitError(ValueError):
    pass


def library(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.tech", "ngspice")
    if not (folder / "sky130.lib.spice").is_file():
        raise KitError(f"{folder}: no ngspice library of sky130A")
    return folder


def _check_corner(process, res, cap, kit):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; this tool knows {', '.join(KITS)}")
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process!r}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise KitError(f"unknown passive corner res={res!r} cap={cap!r}")
    if (res == "typ") != (cap == "typ"):
        raise KitError("the kit has no file with one passive typical and the other not")


def model_lines(process, res="typ", cap="typ", mismatch=False, kit="sky130", root=None):
    """The lines that load the kit's ngspice library at a corner, as its own sections do."""
    _check_corner(process, res, cap, kit)
    folder = library(root)
    passives = f"res_{PASSIVES[res]}__cap_{PASSIVES[cap]}"
    return [
        f".param mc_mm_switch={int(mismatch)} mc_pr_switch=0",
        f'.include "{folder}/corners/{process}.spice"',
        f'.include "{folder}/r+c/{passives}.spice"',
        f'.include "{folder}/r+c/{passives}__lin.spice"',
        f'.include "{folder}/corners/{process}/specialized_cells.spice"',
    ]


def combined_library(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.tech", "combined")
    if not (folder / "sky130.lib.spice").is_file():
        raise KitError(f"{folder}: no combined library of sky130A")
    return folder


def combined_lines(process, res="typ", cap="typ", mismatch=False, kit="sky130", root=None):
    """The lines that load the combined library at a corner, as signoff writes its header."""
    _check_corner(process, res, cap, kit)
    folder = combined_library(root)
    nominal = {"typ": "nom", "low": "low", "high": "high"}
    passives = f"res_{PASSIVES[res]}__cap_{PASSIVES[cap]}"
    continuous = [f"parameters_fet_{process}", f"parameters_res_{nominal[res]}", f"parameters_cap_{nominal[cap]}",
                  "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    return [
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {folder}/continuous/{name}.spice" for name in continuous),
        f".include {folder}/corners/{process}.spice",
        f".include {folder}/corners/{process}/specialized_cells.spice",
        f".include {folder}/rescap/{passives}.spice",
        f".include {folder}/rescap/{passives}__lin.spice",
    ]


def models(library, process, res="typ", cap="typ", mismatch=False, kit="sky130", root=None):
    """Model lines of either library: 'kit' (libs.tech/ngspice) or 'combined' (as signoff loads it)."""
    if library == "kit":
        return model_lines(process, res, cap, mismatch, kit, root)
    if library == "combined":
        return combined_lines(process, res, cap, mismatch, kit, root)
    raise KitError(f"unknown model set {library!r}; use kit or combined")


def _is_model_line(line):
    words = line.split()
    if not words:
        return False
    if words[0].lower() in (".lib", ".include", ".inc"):
        return "/libs.tech/" in line
    if words[0].lower() == ".param":
        names = re.findall(r"(\w+)\s*=", line)
        return bool(names) and all(name.lower() in SECTION_PARAMETERS for name in names)
    return False


def header(text, process, res="typ", cap="typ", mismatch=False, root=None):
    """signoff's header with its model lines replaced by the kit library's."""
    kept = [line for line in text.splitlines() if not _is_model_line(line)]
    if not any(line.lower().startswith(".temp") for line in kept):
        raise KitError("the header sets no temperature")
    return "\n".join(model_lines(process, res, cap, mismatch, root=root) + kept) + "\n"
