# ----------------------------------------------------------------------------
# test_install.py : declared packages and the commands' imports
# ----------------------------------------------------------------------------

import ast
import importlib.metadata
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]


def top_imports(folder):
    """Top-level names of every absolute import in the .py files below folder."""
    found = set()
    for path in Path(folder).rglob("*.py"):
        tree = ast.parse(path.read_text(), str(path))
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                found.add(node.module.split(".")[0])
    return found


def third_party(names, own):
    return {name for name in names if name not in sys.stdlib_module_names and name not in own and name != "__future__"}


def distribution_names(requirements):
    return {re.split(r"[\s<>=!~;\[]", requirement, maxsplit=1)[0].lower().replace("_", "-")
            for requirement in requirements or []}


def undeclared(imported, declared):
    """Imported names whose distribution is not declared, as {name: distributions}."""
    owners = importlib.metadata.packages_distributions()
    missing = {}
    for name in sorted(imported):
        found = {owner.lower().replace("_", "-") for owner in owners.get(name, [])}
        if not found & declared:
            missing[name] = sorted(found) or ["not installed"]
    return missing


def declared():
    return distribution_names(importlib.metadata.requires("errtrip"))


def installed_with(names):
    """Declared distributions and every distribution that they require in turn."""
    found, waiting = set(), list(names)
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        found.add(name)
        try:
            requirements = importlib.metadata.requires(name)
        except importlib.metadata.PackageNotFoundError:
            continue
        waiting += [requirement for requirement in distribution_names(
            [text for text in requirements or [] if "extra ==" not in text])]
    return found


# ----------------------------------------------------------------------------
# Declared packages
# ----------------------------------------------------------------------------

def test_every_package_that_errtrip_imports_is_declared():
    assert undeclared(third_party(top_imports(ROOT / "errtrip"), {"errtrip"}), declared()) == {}


def test_every_package_loaded_by_the_layout_stage_is_declared():
    # laygo2 imports matplotlib and PyYAML without declaring them
    done = subprocess.run([sys.executable, "-c", "import sys, errtrip.cli, errtrip.draw, errtrip.picture; "
                           "print(' '.join(sorted({name.split('.')[0] for name in sys.modules})))"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-400:]
    owners = importlib.metadata.packages_distributions()
    # setuptools' start-up hook (_distutils_hack) loads in every environment
    loaded = {name for name in third_party(set(done.stdout.split()), {"errtrip"})
              if name in owners and not name.startswith("_")}
    assert {"laygo2", "yaml"} <= loaded
    assert undeclared(loaded, installed_with(declared())) == {}


def test_an_undeclared_import_is_found():
    assert "yaml" in undeclared({"yaml"}, {"numpy"})
    assert undeclared({"numpy"}, {"numpy"}) == {}


def test_a_name_that_no_package_provides_is_found():
    assert undeclared({"nokit_module"}, declared()) == {"nokit_module": ["not installed"]}


# ----------------------------------------------------------------------------
# Commands without the layout stage
# ----------------------------------------------------------------------------

BLOCKED = "import sys; sys.modules['laygo2'] = None; sys.argv[0] = 'errtrip'; "


@pytest.mark.parametrize("command", ["predict", "size", "verify", "attempts", "datasheet", "verilog", "mismatch",
                                     "netlist", "fit", "trip", "figures"])
def test_commands_other_than_draw_run_without_laygo2(command):
    done = subprocess.run([sys.executable, "-c", BLOCKED + f"from errtrip import cli; sys.exit(cli.main(['{command}', '--help']))"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-400:]
    assert "usage: errtrip" in done.stdout


def test_draw_needs_laygo2():
    done = subprocess.run([sys.executable, "-c", BLOCKED + "from errtrip import cli; sys.exit(cli.main(['draw']))"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "laygo2" in done.stderr


def test_layout_stage_imports_in_this_environment():
    done = subprocess.run([sys.executable, "-c", "import errtrip.draw, errtrip.picture"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-400:]
