# Mismatch offset of a sizing at some corners
import json
import sys
import time
from pathlib import Path

from ansatz_sizer import netlist, verify
from ansatz_sizer.spice import corners_from_limits, run_many

sizing_path, out = Path(sys.argv[1]), Path(sys.argv[2])
names = sys.argv[3].split(",")
corners = [corner for corner in corners_from_limits() if corner.name in names]
built = out / "netlist"
netlist.write(sizing_path, out_dir=built)

# Run the six-copy decks of each corner, three at a time
found = {}
for corner in corners:
    start = time.time()
    figures = {}
    results = run_many(verify.mismatch_jobs(corner, built), parallel=3)
    for result in results:
        figures.update(result.figures)
    samples = [figures[f"vos{index}_mv"] for index in range(1, verify.SAMPLES + 1)]
    stats = verify.statistics(samples)
    stats["folders"] = [str(result.folder) for result in results]
    stats["samples"] = samples
    found[corner.name] = stats
    print(f"{corner.name}: mean {stats['mean_mv']:.3f} mV, sigma {stats['sigma_mv']:.3f} mV, "
          f"3 sigma offset {stats['vos_mv']:.2f} mV ({time.time() - start:.0f} s)", flush=True)
(out / "offset.json").write_text(json.dumps(found, indent=1))
