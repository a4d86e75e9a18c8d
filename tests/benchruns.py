from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from suwen.sim import RUNS, SimulationError, corners, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "miller_ota"
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build" / "xschem" / "miller_ota.spice"


def bench(name):
    return BENCHES / f"{name}.sp"


def case(name):
    return CASES / name


class Runs(dict):
    def __init__(self, futures, jobs):
        super().__init__(futures)
        self.jobs = jobs


def start(jobs, corner=None):
    """Every run is independent, so all are started at once on two workers and each test waits for its own."""
    corner = corner or corners()["tt"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        yield Runs({name: pool.submit(simulate, deck, netlist, corner, name=name, **options)
                    for name, (deck, netlist, options) in jobs.items()}, jobs)


def figures(runs, name):
    return runs[name].result()


def failure(runs, name):
    with pytest.raises(SimulationError) as caught:
        runs[name].result()
    message = str(caught.value)
    assert str(runs.jobs[name][0]) in message
    assert str(RUNS) in message
    return message
