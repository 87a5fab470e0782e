"""Shared parts of the R5 study: a built netlist of the block at the corners of the limits"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import spice
from ansatz_sizer.spice import header, run, corners_from_limits

# Read the netlist folder from R5_NET, so that one script runs on the committed and the candidate sizing
NET = Path(os.environ.get("R5_NET", ROOT / "build" / "integrator_ota"))
OUT = ROOT / "build" / "studies" / "vcm_reference" / "r5" / NET.name
spice.RUNS = OUT / "runs"
CORNERS = {corner.name: corner for corner in corners_from_limits()}
INCLUDES = f".include {NET / 'bias.spice'}\n.include {NET / 'integrator_ota.spice'}"


def custom(title, corner, body):
    return f"* {title}\n" + header(CORNERS[corner]) + INCLUDES + "\n" + body


def attempt(text, name, figures):
    try:
        return run(text, name, figures).figures
    except Exception as error:
        return f"ERROR {str(error)[:600]}"


def run_all(jobs, parallel=4):
    with ThreadPoolExecutor(parallel) as pool:
        return list(pool.map(lambda job: attempt(*job), jobs))


def names(argument):
    return list(CORNERS) if argument == "all" else argument.split(",")
