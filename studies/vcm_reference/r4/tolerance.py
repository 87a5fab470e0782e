"""vcm_load error with the testbench's tolerances and tighter ones"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import spice
from ansatz_sizer.spice import corners_from_limits, header, run

spice.RUNS = ROOT / "build" / "studies" / "vcm_reference" / "r4" / "tolerance"
CORNERS = {corner.name: corner for corner in corners_from_limits()}
OPTIONS = {"default": "",
           "tight": ".option chgtol=1e-20 reltol=1e-5 abstol=1e-15 vntol=1e-8",
           "medium": ".option chgtol=1e-18 reltol=1e-4 abstol=1e-14 vntol=1e-7",
           "rel4": ".option reltol=1e-4 vntol=1e-8 chgtol=1e-18"}


def job(netlist, corner, option):
    bench = (ROOT / "benches" / "vcm_load.sp").read_text()
    bench = bench.replace(".include $ROOT/build/integrator_ota/bias.spice", ".param ibias=2.5e-6\n.param cload=2e-12")
    body = bench.split("\n", 1)[1]
    # Drop any options the testbench already sets beyond gear, then add the variant's
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".option reltol"))
    body = body.replace(".option method=gear", ".option method=gear\n" + OPTIONS[option])
    start = time.time()
    result = run("* vcm_load tolerance\n" + header(CORNERS[corner]) + netlist + body, f"tol_{corner}_{option}",
                 ("vcm_error_uv",))
    return corner, option, result.figures["vcm_error_uv"], time.time() - start


# Usage: python3 tolerance.py NETLIST CORNER[,CORNER...]
if __name__ == "__main__":
    netlist = Path(sys.argv[1]).read_text()
    jobs = [(corner, option) for corner in sys.argv[2].split(",") for option in OPTIONS]
    with ThreadPoolExecutor(4) as pool:
        for corner, option, error, seconds in pool.map(lambda item: job(netlist, *item), jobs):
            print(f"{corner:12s} {option:8s} {error:9.3f} uV {seconds:6.1f} s", flush=True)
