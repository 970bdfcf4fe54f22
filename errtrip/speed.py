# ----------------------------------------------------------------------------
# speed.py : model against bench trip's deck, CPU time at one point
# ----------------------------------------------------------------------------

import resource
import time
from pathlib import Path

from . import bench, fit, model, sizing, verify

POINT = ("tt", "typ", "typ", 3.3)

# The two are timed in turn, the model REPEATS times a round, for ROUNDS rounds. Each figure is
# the least CPU time of its own runs, because a busy machine only ever adds time to a run.
REPEATS = 3
ROUNDS = 3

# least ratio of the deck's CPU time to the model's that the model must reach
GOAL = 30.0


class SpeedError(RuntimeError):
    pass


def model_seconds(sizes, data, point=POINT, repeats=REPEATS):
    """CPU seconds of this thread for model.predict at the point, the least of repeats runs, and its result."""
    if repeats < 1:
        raise SpeedError(f"repeats must be 1 or more, not {repeats}")
    times, found = [], None
    for _ in range(repeats):
        relay = model.Relay(sizes, data, *point)
        start = time.thread_time()
        found = model.predict(relay)
        times.append(time.thread_time() - start)
    return min(times), found


def deck_seconds(cell, folder, point=POINT):
    """CPU seconds of the ngspice run of bench trip's deck at the point, one thread, and its figures."""
    folder = Path(folder).resolve()
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    verify.run_trip(point, Path(cell).resolve(), folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = verify.read_trip(folder / "trip" / verify.trip_name(point), point[3])
    if "error" in found:
        raise SpeedError(f"bench trip's deck did not run at {verify.trip_name(point)}: {found['error']}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), found


def ratio(deck, model_cpu):
    if not model_cpu > 0 or not deck > 0:
        raise SpeedError(f"a CPU time that is not positive: deck {deck} s, model {model_cpu} s")
    return deck / model_cpu


def run(sizing_path, fits, cell, folder, repeats=REPEATS, point=POINT, rounds=ROUNDS):
    """Time both at one point in one run, in turn; the lines to print."""
    if rounds < 1:
        raise SpeedError(f"rounds must be 1 or more, not {rounds}")
    sizes = sizing.load(sizing_path)
    data = fit.load(Path(fits) / "kit.json")
    models, decks = [], []
    for _ in range(rounds):
        model_cpu, predicted = model_seconds(sizes, data, point, repeats)
        deck_cpu, measured = deck_seconds(cell, folder, point)
        models.append(model_cpu)
        decks.append(deck_cpu)
    model_cpu, deck_cpu = min(models), min(decks)
    found = ratio(deck_cpu, model_cpu)
    name = verify.trip_name(point)
    return [
        f"point = {name}, kit models, {rounds} rounds of {repeats} model runs and one deck run",
        f"model_cpu_s = {model_cpu:.4f} (runs {', '.join(f'{value:.4f}' for value in models)})",
        f"deck_cpu_s = {deck_cpu:.3f} (runs {', '.join(f'{value:.3f}' for value in decks)})",
        f"ratio = {found:.1f}",
        f"model_fold_c = {predicted['fold_c']}",
        f"deck_trip_c = {measured.get('trip_c')}",
        f"goal = {GOAL:g}, {'met' if found >= GOAL else 'missed'}",
    ]
