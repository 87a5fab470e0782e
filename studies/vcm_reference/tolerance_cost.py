"""Cost of tight tolerances in the vcm_load testbench on an extracted netlist"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import BIAS, OUT, TIGHT, header, run, spice

# Usage: python3 tolerance_cost.py EXTRACTED_NETLIST
# for example build/signoff/integrator_ota/netlists/integrator_ota.spice after a sign-off run
if __name__ == "__main__":
    netlist = Path(sys.argv[1]).resolve()
    spice.RUNS = OUT / "runs_tolerance"
    bench = (Path(__file__).resolve().parents[2] / "benches" / "vcm_load.sp").read_text().split("\n", 1)[1]
    bench = bench.replace(".include $ROOT/build/integrator_ota/bias.spice", BIAS)
    typical = spice.TYPICAL
    decks = {"default": bench, "tight": bench.replace(".option method=gear", ".option method=gear\n" + TIGHT)}

    def timed(item):
        name, body = item
        start = time.time()
        figures = run("* vcm_load on the extracted netlist\n" + header(typical) + f".include {netlist}\n" + body,
                      f"tolerance_{name}", ("vcm_error_uv",)).figures
        return name, time.time() - start, figures

    with ThreadPoolExecutor(2) as pool:
        for name, seconds, figures in pool.map(timed, decks.items()):
            print(f"{name}: {seconds:.0f} s wall, vcm_error_uv {figures['vcm_error_uv']:.1f}", flush=True)
