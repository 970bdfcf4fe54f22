# ----------------------------------------------------------------------------
# tools.py : tools and kit files a test needs
# ----------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

# kit names, their place under PDK_ROOT and their kind
KIT_FILES = {
    "kit":      ("sky130A/libs.tech/ngspice/sky130.lib.spice",  Path.is_file),
    "combined": ("sky130A/libs.tech/combined/sky130.lib.spice", Path.is_file),
    "cards":    ("sky130A/libs.ref/sky130_fd_pr/spice",         Path.is_dir),
}


def missing(*names):
    """Names of the tools on PATH and kit files under PDK_ROOT that are absent."""
    root = os.environ.get("PDK_ROOT", "")
    absent = []
    for name in dict.fromkeys(names):
        if name not in KIT_FILES:
            if shutil.which(name) is None:
                absent.append(name)
        elif not root:
            if "PDK_ROOT" not in absent:
                absent.append("PDK_ROOT")
        else:
            place, present = KIT_FILES[name]
            path = Path(root, place)
            if not present(path):
                absent.append(f"{name} ({path})")
    return absent


def require(*names):
    absent = missing(*names)
    if absent:
        pytest.fail(f"missing: {', '.join(absent)}", pytrace=False)
