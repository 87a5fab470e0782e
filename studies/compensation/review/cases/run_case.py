#!/usr/bin/env python3
"""Corner runs of a review deck"""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADERS = HERE / "headers"
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ALL = ["typical", "tt_cold_low", "tt_cold_high", "tt_hot_low", "tt_hot_high"] + [
    f"{p}_{t}_{v}" for p in ("ss", "ff", "sf", "fs") for t in ("cold", "hot") for v in ("low", "high")]


def run(deck, netlist, corner, out):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = (HEADERS / f"{corner}.sp").read_text()
    body = Path(deck).read_text()
    (folder / "run.sp").write_text(header + f".include {Path(netlist).resolve()}\n" + body)
    log = folder / "run.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    problems = []
    if result.returncode != 0:
        problems.append(f"exit {result.returncode}")
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or " error" in lower and "measure" not in lower or "failed" in lower:
            problems.append(line.strip())
    return corner, values, problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", default=",".join(ALL))
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    print(f"running {args.deck} on {args.netlist} at {len(corners)} corners in {out}", flush=True)

    # run the corners in parallel, one thread each
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda corner: run(args.deck, args.netlist, corner, out), corners))

    names = []
    for _, values, _ in results:
        names += [name for name in values if name not in names]
    with (out / "values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + names + ["problems"])
        for corner, values, problems in results:
            writer.writerow([corner] + [f"{values[n]:.6g}" if n in values else "MISSING" for n in names]
                            + ["; ".join(problems)])
    bad = 0
    for corner, values, problems in results:
        print(corner, " ".join(f"{n}={values[n]:.4g}" if n in values else f"{n}=MISSING" for n in names), flush=True)
        if problems or any(n not in values for n in names):
            bad += 1
            print(f"  problem at {corner}: {'; '.join(problems) or 'missing values'}", flush=True)
    print(f"wrote {out / 'values.csv'}, {bad} corners with problems")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
