"""Test workers"""

import os

from ansatz_sizer import BUILD, spice


def worker_share(cores, workers):
    """ngspice runs one worker may start at once, so that all workers together stay within the cores."""
    for name, value in (("cores", cores), ("workers", workers)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} must be a positive whole number, not {value!r}")
    return max(1, cores // workers)


# Give each xdist worker its own run folder and its share of the cores
def pytest_configure(config):
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    if worker is None:
        return
    workers = int(os.environ["PYTEST_XDIST_WORKER_COUNT"])
    spice.RUNS = BUILD / "spice" / worker
    spice.CONCURRENCY = worker_share(len(os.sched_getaffinity(0)), workers)
    print(f"pytest worker {worker}: runs in {spice.RUNS}, at most {spice.CONCURRENCY} ngspice runs at once")
