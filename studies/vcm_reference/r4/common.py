"""Shared parts of the R4 study: the committed OTA with a candidate reference on its vcm pin"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import spice
from ansatz_sizer.spice import header, run, corners_from_limits

spice.RUNS = ROOT / "build" / "studies" / "vcm_reference" / "r4" / "runs"
CORNERS = {c.name: c for c in corners_from_limits()}
# Read a copy of the committed block's netlist taken before the reference was built into it
BASE = (ROOT / "build" / "studies" / "vcm_reference" / "r4" / "base_ota.spice").read_text()
BENCHES = ROOT / "benches"
BIAS = ".param ibias = 2.5e-06\n.param cload = 2e-12"
TIGHT = ".option chgtol=1e-20 reltol=1e-5 abstol=1e-15 vntol=1e-8"
KINDS = {"p": "sky130_fd_pr__pfet_01v8_lvt", "n": "sky130_fd_pr__nfet_01v8_lvt",
         "ns": "sky130_fd_pr__nfet_01v8", "ps": "sky130_fd_pr__pfet_01v8"}


def window():
    """Each corner's input common-mode window from the sizer's prediction report"""
    text = (ROOT / "designs" / "integrator_ota" / "prediction.md").read_text()
    rows = {}
    for match in re.finditer(r"^\| (\w+) \| ([0-9.]+) \| ([0-9.]+) \| \w+ \| ([0-9.]+) \| \w+ \|$", text, re.M):
        rows[match[1]] = (float(match[3]), float(match[4]))
    if len(rows) != len(CORNERS):
        raise SystemExit(f"read {len(rows)} window rows from prediction.md, expected {len(CORNERS)}")
    return rows


def mos(name, kind, d, g, s, b, l, nf, w1):
    w = w1 * nf
    return (f"x{name} {d} {g} {s} {b} {KINDS[kind]} w={w} l={l} nf={nf} "
            f"ad={0.29*w:.4f} as={0.29*w:.4f} pd={2*(w+0.58*nf):.4f} ps={2*(w+0.58*nf):.4f}\n")


def netlist(reference):
    """The OTA with M9 and M12 taken off the pin, and the reference's lines added inside the cell"""
    text = BASE.replace("+ vcm vcm vdd vdd", "+ nc9 nc9 vdd vdd").replace("+ vcm cmn vss vss", "+ nc12 cmn vss vss")
    return text.replace(".ENDS", reference + ".ENDS")


def bench_body(bench, tight=False, extra=""):
    body = (BENCHES / f"{bench}.sp").read_text().replace(
        ".include $ROOT/build/integrator_ota/bias.spice", BIAS).split("\n", 1)[1]
    if tight:
        body = body.replace(".option method=gear", ".option method=gear\n" + TIGHT)
    if extra:
        body = body.replace(".endc", extra + "\n.endc")
    return body


def deck(title, corner, reference, body):
    return f"* {title}\n" + header(CORNERS[corner]) + netlist(reference) + "\n" + body


def run_all(jobs, parallel=8):
    def attempt(job):
        try:
            return run(*job)
        except Exception as error:
            return str(error)[:300]
    with ThreadPoolExecutor(parallel) as pool:
        return list(pool.map(attempt, jobs))


def names(argument):
    return list(CORNERS) if argument == "all" else argument.split(",")
