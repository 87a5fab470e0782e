"""Offset of a sizing over a large mismatch draw"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import netlist, offset_factor, spice, verify  # noqa: E402
from ansatz_sizer.requirement import load_requirement  # noqa: E402
from ansatz_sizer.sizing import load  # noqa: E402
from ansatz_sizer.spice import corners_from_limits, run_many  # noqa: E402

STUDY = ROOT / "build" / "studies" / "relaxed_offset"
# Seeds of their own, apart from the verification's and the offset factors'
FIRST_SEED = 3001

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("requirement")
    parser.add_argument("corners", help="comma-separated corner names of the cell's limits")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    requirement = load_requirement(args.requirement)
    sizing_path = ROOT / "designs" / requirement.cell / "sizing.toml"
    sizing = load(sizing_path)
    by_name = {corner.name: corner for corner in corners_from_limits(ROOT / "signoff" / f"{requirement.cell}.limits.toml")}
    unknown = [name for name in args.corners.split(",") if name not in by_name]
    if unknown:
        raise SystemExit(f"no such corner: {', '.join(unknown)}")
    spice.RUNS = STUDY / "runs"
    built = STUDY / "netlist" / requirement.cell
    netlist.write(sizing_path, out_dir=built)
    for name in args.corners.split(","):
        corner = by_name[name]
        figures = {}
        for result in run_many(offset_factor.jobs(corner, built, args.samples, FIRST_SEED, sizing.cell), parallel=args.jobs):
            figures.update(result.figures)
        samples = [figures[f"vos{index}_mv"] for index in range(1, args.samples + 1)]
        if len(set(samples)) != len(samples):
            raise SystemExit("two copies drew the same mismatch")
        found = verify.statistics(samples)
        predicted = verify.predicted_offset_sigma(sizing_path, requirement, corner)
        print(f"{name}: {args.samples} copies, mean {found['mean_mv']:+.3f} mV, sigma {found['sigma_mv']:.3f} mV; "
              f"predicted sigma {predicted:.3f} mV ({100 * (predicted / found['sigma_mv'] - 1):+.1f}%)", flush=True)
