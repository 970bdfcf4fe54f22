# ----------------------------------------------------------------------------
# bench.py : run a project deck under the kit library
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from . import figures, kit

# operating points solved afresh: one at the start of each sweep and one at each jump
RESTARTS = 4
STEPPING = re.compile(r"^(Note: Starting (dynamic gmin|true gmin|source) stepping|Warning: (Dynamic|True) gmin stepping failed)", re.M)

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|could not find a valid modelname", re.M)


class BenchError(RuntimeError):
    pass


def body(deck_path):
    """A deck less its title line and .end."""
    lines = Path(deck_path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck_path}: a deck begins with a title line")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def compose(header, netlist_path, deck_path, title="trip_kit"):
    return f"* {title}\n{header}.include \"{netlist_path}\"\n{body(deck_path)}\n.end\n"


def simulate(text, folder, name="run", minutes=30):
    """Write and run a deck in its folder; the log text, or BenchError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=minutes * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes on {deck}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        cause = error_line(log, found) if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {cause[:160]}")
    return log


def error_line(log, found):
    """The whole line of a log that holds a match of ERROR.

    The pattern's leading blanks may reach back over an empty line, so the line is the one where
    the match ends."""
    end = log.find("\n", found.end())
    return log[log.rfind("\n", 0, found.end()) + 1:end if end >= 0 else len(log)].strip()


def kit_behaviour(folder, hs=True):
    """Point ngspice at a start-up file with signoff's sky130 settings, with or without its hs mode."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + ["set ngbehavior=hsa"] * hs
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return folder


def signoff_point(models, environment, error=BenchError):
    """What signoff gives a command bench, with the kit library's model lines under 'kit'."""
    try:
        point = {
            "folder": Path(environment["SIGNOFF_DIR"]),
            "header": Path(environment["SIGNOFF_HEADER"]).read_text(),
            "netlist": Path(environment["SIGNOFF_NETLIST"]),
            "process": environment["SIGNOFF_PROCESS"],
            "vdd": float(environment["SIGNOFF_VDD"]),
            "res": environment.get("SIGNOFF_RES", "typ"),
            "cap": environment.get("SIGNOFF_CAP", "typ"),
        }
    except KeyError as missing:
        raise error(f"signoff did not set {missing}") from None
    if models == "kit":
        point["header"] = kit.header(point["header"], point["process"], point["res"], point["cap"],
                                     bool(environment.get("SIGNOFF_SEED", "")))
    return point


def trip(models, environment=os.environ, deck_path="benches/trip.sp"):
    """Bench trip at the point that signoff gives, under its models or the kit's ngspice library."""
    if models not in ("signoff", "kit"):
        raise BenchError(f"unknown model set {models!r}; use signoff or kit")
    point = signoff_point(models, environment)
    folder, header, netlist_path, vdd = point["folder"], point["header"], point["netlist"], point["vdd"]

    # Under the hs mode a temperature sweep restarts the operating point at
    # many steps and loses its branch, so the sweep runs without it. The
    # operating points agree with the hs mode (tests/test_simulation.py).
    kit_behaviour(folder / "spiceinit", hs=False)
    text = compose(header, netlist_path.resolve(), Path(deck_path).resolve(), title=f"trip under {models} models")
    log = simulate(text, folder, "trip")
    check_restarts(log)
    return figures.report(folder, vdd)


def restarts(log):
    """Operating points solved afresh. A stage that follows a failed one belongs to the same solve."""
    count, failed = 0, False
    for found in STEPPING.finditer(log):
        if found.group(1).startswith("Warning"):
            failed = True
            continue
        if not failed:
            count += 1
        failed = False
    return count


def check_restarts(log):
    """A sweep that solved its operating point afresh more often may have left its branch."""
    count = restarts(log)
    if count > RESTARTS:
        raise BenchError(f"ngspice solved the operating point afresh {count} times in the sweeps, more than {RESTARTS}")
    return count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        sys.stdout.write(trip(argv[0] if argv else "kit"))
    except (BenchError, kit.KitError, figures.FigureError, OSError) as error:
        sys.stderr.write(f"error: bench trip: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
