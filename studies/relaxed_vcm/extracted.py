"""Settling of the relaxed OTA's own reference after extraction"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "relaxed_ota.toml"
SIZING = ROOT / "designs" / "relaxed_ota" / "sizing.toml"
BENCH = ROOT / "benches" / "relaxed_ota" / "vcm_load_second.sp"
STUDY = ROOT / "build" / "studies" / "relaxed_vcm" / "extracted"
LIMIT_UV = 300.0

# Each case: (name, netlist, extra bench line, device changes of the sizing)
CASES = [
    ("schematic", "schematic", "", {}),
    ("extracted", "extracted", "", {}),
    ("pin +0.45 pF", "extracted", "cextra vcm 0 0.45p", {}),
    ("pin +2 pF", "extracted", "cextra vcm 0 2p", {}),
    ("bda +100 fF", "schematic", "cextra xdut.bda 0 100f", {}),
    ("level +100 fF", "schematic", "cextra xdut.level 0 100f", {}),
    ("shift +100 fF", "schematic", "cextra xdut.shift 0 100f", {}),
    ("ibf +100 fF", "schematic", "cextra xdut.ibf 0 100f", {}),
    ("MB3 2 fingers", "extracted", "", {"MB3": 2}),
    ("MB3 4 fingers", "extracted", "", {"MB3": 4}),
    ("MB6 10 fingers", "extracted", "", {"MB6": 10}),
]


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def sizing_with(changes):
    """The committed sizing with the finger counts of some devices changed."""
    text = SIZING.read_text()
    for device, fingers in changes.items():
        pattern = rf"(\[device\.{device}\]\nl = [^\n]+\nw = [^\n]+\nnf = )\d+"
        text, count = re.subn(pattern, rf"\g<1>{fingers}", text)
        if count != 1:
            raise SystemExit(f"{SIZING} has no device {device} to change")
    return text


def prepare(case):
    """Write the case's sizing, views, bench and configuration under its own folder."""
    name, kind, line, changes = case
    folder = STUDY / slug(name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    views = ROOT / "build" / "relaxed_ota"
    if changes:
        (folder / "sizing.toml").write_text(sizing_with(changes))
        views = folder / "views"
        for step in ("netlist", "layout"):
            result = subprocess.run([sys.executable, "-m", "ansatz_sizer.cli", step, "--sizing",
                                     str(folder / "sizing.toml"), "--out", str(views)], cwd=ROOT,
                                    capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
            if result.returncode:
                raise SystemExit(f"{name}: {step} failed: {result.stderr.strip()[-400:]}")
    for part in ("relaxed_ota.spice", "relaxed_ota.gds", "relaxed_ota.lef"):
        if not (views / part).is_file():
            raise SystemExit(f"{views} holds no {part}; run make views first")

    # Add the case's element under the load
    bench = BENCH.read_text()
    if line:
        bench, count = re.subn(r"(?m)^(cl vout 0 \{cload\})$", rf"\1\n{line}", bench)
        if count != 1:
            raise SystemExit(f"{BENCH} has no load line to add to")
    (folder / "vcm_load_second.sp").write_text(bench)

    # Point a copy of the configuration at the case's views and bench, without its faults
    config = CONFIG.read_text().split("# Planted faults")[0]
    config = config.replace("build/relaxed_ota/", f"{views.relative_to(ROOT)}/")
    config = config.replace("benches/relaxed_ota/vcm_load_second.sp", f"{(folder / 'vcm_load_second.sp').relative_to(ROOT)}")
    config = config.replace('include = "signoff/relaxed_ota.limits.toml"',
                            f'include = "signoff/relaxed_ota.limits.toml"\nname = "relaxed_vcm_{slug(name)}"', 1)
    (folder / "config.toml").write_text(config)
    return folder


def simulate(case, corner):
    name, kind, _, _ = case
    folder = STUDY / slug(name)
    command = ["signoff", "sim", str((folder / "config.toml").relative_to(ROOT)), "vcm_load_second",
               "--corner", corner] + (["--schematic"] if kind == "schematic" else [])
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    found = re.search(r"vcm_quiet=([-\d.e]+).*vcm_error_uv=([-\d.e]+)", result.stdout)
    if not found:
        raise SystemExit(f"{name}: signoff sim printed no vcm_error_uv (log {folder / 'sim.log'})")
    return float(found.group(1)), float(found.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/relaxed_vcm/extracted.py")
    parser.add_argument("--corner", default="ss_hot_low")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if shutil.which("signoff") is None:
        raise SystemExit("signoff is not on PATH")

    # Build every case before any simulation
    for case in CASES:
        print(f"preparing {case[0]}", flush=True)
        prepare(case)

    # Run the cases, each on one ngspice run
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda case: simulate(case, args.corner), CASES))

    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    print(f"# vcm_load_second at {args.corner}, sizing designs/relaxed_ota/sizing.toml at {head or 'unknown commit'}, "
          f"limit {LIMIT_UV:g} uV")
    print("| Case | Netlist | Quiet vcm V | Error uV |")
    print("|---|---|---|---|")
    for (name, kind, _, _), (quiet, error) in zip(CASES, results):
        print(f"| {name} | {kind} | {quiet:.5f} | {error:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
