# Review runner
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from ansatz_sizer import spice, ROOT

HERE = Path(__file__).resolve().parent
RUNS = ROOT / "build" / "studies" / "relaxed_vcm" / "review"
NETLIST = ROOT / "build" / "relaxed_ota" / "relaxed_ota.spice"
CORNERS = {corner.name: corner for corner in spice.corners_from_limits(ROOT / "signoff" / "relaxed_ota.limits.toml")}
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def pick(names):
    if names == "all":
        return list(CORNERS.values())
    return [CORNERS[name] for name in names.split(",")]


def deck(corner, body, title):
    if not NETLIST.exists():
        raise SystemExit(f"missing netlist {NETLIST}")
    return f"* {title}\n{spice.header(corner)}.include {NETLIST}\n{body}"


def run_one(text, name):
    folder = RUNS / name
    if folder.exists():
        for entry in folder.iterdir():
            entry.unlink()
        folder.rmdir()
    result = spice.run(text, name, folder=folder)
    values = {}
    for line in result.log.read_text(errors="replace").splitlines():
        found = LINE.match(line)
        if found:
            values[found[1].lower()] = float(found[2])
    return values, result.log


def run_all(jobs, parallel=2):
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        return list(pool.map(lambda job: run_one(*job), jobs))
