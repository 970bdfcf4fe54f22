# ----------------------------------------------------------------------------
# bench.py : run a project deck under the kit library
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from . import figures, kit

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
        cause = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.start())] if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {cause.strip()[:160]}")
    return log


def kit_behaviour(folder):
    """Point ngspice at a start-up file with the settings that signoff uses for sky130."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return folder


def trip_kit(environment=os.environ, deck_path="benches/trip.sp"):
    """Bench trip under the kit's ngspice library, at the point that signoff gives."""
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header = Path(environment["SIGNOFF_HEADER"]).read_text()
        netlist_path = Path(environment["SIGNOFF_NETLIST"])
        process, vdd = environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"])
        res, cap = environment.get("SIGNOFF_RES", "typ"), environment.get("SIGNOFF_CAP", "typ")
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing}") from None
    mismatch = bool(environment.get("SIGNOFF_SEED", ""))
    text = compose(kit.header(header, process, res, cap, mismatch), netlist_path.resolve(), Path(deck_path).resolve())
    simulate(text, folder, "trip_kit")
    return figures.report(folder, vdd)


def main():
    try:
        sys.stdout.write(trip_kit())
    except (BenchError, kit.KitError, figures.FigureError, OSError) as error:
        sys.stderr.write(f"error: trip_kit: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
