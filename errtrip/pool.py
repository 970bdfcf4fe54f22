# ----------------------------------------------------------------------------
# pool.py : ngspice runs shared over the cores
# ----------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import bench


def workers(requested=None):
    if requested:
        return max(1, int(requested))
    return max(1, min(8, (os.cpu_count() or 2)))


def run(jobs, folder, count=None, progress=sys.stderr):
    """Run (name, deck) pairs, one folder and one thread a run; {name: folder}, or BenchError."""
    folder = Path(folder)
    names = [name for name, _ in jobs]
    if len(set(names)) != len(names):
        raise bench.BenchError("two runs share one name")
    bench.kit_behaviour(folder / "spiceinit", hs=False)
    done = {}

    def one(job):
        name, deck = job
        place = folder / name
        bench.simulate(deck, place, "run")
        return name, place

    with ThreadPoolExecutor(workers(count)) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        for number, future in enumerate(as_completed(futures), 1):
            name, place = future.result()
            done[name] = place
            if progress:
                progress.write(f"errtrip: run {number} of {len(jobs)} done ({name})\n")
                progress.flush()
    return done
