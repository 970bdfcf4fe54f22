# ----------------------------------------------------------------------------
# signoff_run.py : figures of one sign-off run
# ----------------------------------------------------------------------------

import csv
import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

RUN = "build/signoff/relay"
COMMAND = "signoff run signoff/relay.toml"

# The sizing's last commit names the design, and the input hashes pin the
# netlist and abstract that the run judged. Code edits that leave both
# unchanged leave the generated views unchanged too.
SIZING = "data/size/relay.json"


class RunError(ValueError):
    pass


@dataclass
class Run:
    folder: Path
    report: dict
    rows: list

    def figure(self, name):
        """One figure of report.json, such as spec.kit_trip_tt."""
        value = self.report["figures"].get(name)
        if not isinstance(value, (int, float)):
            raise RunError(f"{self.folder}/report.json: no figure {name}")
        return float(value)

    def values(self, row):
        """(where, value) of every measurement of one row in spec/values.csv."""
        found = [(where, value) for name, where, value, _ in self.rows if name == row]
        if not found:
            raise RunError(f"{self.folder}/spec/values.csv: no values of {row}")
        return found

    def value(self, row, where):
        found = [value for place, value in self.values(row) if place == where]
        if len(found) != 1:
            raise RunError(f"{self.folder}/spec/values.csv: {len(found)} values of {row} at {where}, not 1")
        return found[0]

    def unit(self, row):
        units = {unit for name, _, _, unit in self.rows if name == row}
        if len(units) != 1:
            raise RunError(f"{self.folder}/spec/values.csv: no single unit for {row}")
        return units.pop()


def load(folder=RUN):
    """report.json and spec/values.csv of a finished run; a missing or garbled file is an error."""
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
    except FileNotFoundError:
        raise RunError(f"{folder}/report.json: no sign-off report; run {COMMAND} first") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{folder}/report.json: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict):
        raise RunError(f"{folder}/report.json: no figures or checks")

    path = folder / "spec" / "values.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RunError(f"{path}: no values") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RunError(f"{path}: not the sign-off values table")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            name, where, value, unit, _ = line
            rows.append((name, where, float(value), unit))
        except ValueError:
            raise RunError(f"{path}: line {number} is not row, where, value, unit, netlist") from None
    return Run(folder, report, rows)


def identity(run, root="."):
    """How a generated file names its run: command, design commit and input hashes."""
    inputs = run.report.get("inputs", {})
    netlist, lef = inputs.get("cells/relay.spice"), inputs.get("lef/relay.lef")
    if not netlist or not lef:
        raise RunError(f"{run.folder}/report.json: no hashes of cells/relay.spice and lef/relay.lef")
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", SIZING], cwd=root, capture_output=True, text=True)
    commit = done.stdout.strip()
    if done.returncode or not commit:
        raise RunError(f"{root}: no commit of {SIZING} ({done.stderr.strip() or 'not a git checkout'})")
    return {"command": COMMAND, "commit": commit, "netlist": netlist[:16], "lef": lef[:16]}


def describe(run, root="."):
    """One line naming the run, for the header of a generated file."""
    found = identity(run, root)
    return (f"`{found['command']}` on the sizing of commit {found['commit']} "
            f"(cells/relay.spice sha256 {found['netlist']}, lef/relay.lef sha256 {found['lef']})")
