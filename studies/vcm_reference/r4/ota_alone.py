"""The OTA with an ideal vcm source: internal levels, supply rejection and noise at each corner"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import spice
from ansatz_sizer.spice import header, run, corners_from_limits

spice.RUNS = ROOT / "build" / "studies" / "vcm_reference" / "r4" / "runs"
CORNERS = {c.name: c for c in corners_from_limits()}
BASE = (ROOT / "build" / "studies" / "vcm_reference" / "r4" / "base_ota.spice").read_text()
# Cut the block's own vcm diode and sink off the pin
IDEAL = BASE.replace("+ vcm vcm vdd vdd", "+ nc9 nc9 vdd vdd").replace("+ vcm cmn vss vss", "+ nc12 cmn vss vss")

BODY = """
.param ibias = 2.5e-06
.param cload = 2e-12
vdd vdd 0 dc {vdd} ac 1
ib ibias 0 {ibias}
cl vout 0 {cload}
vref vcm 0 dc LEVEL
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
.control
op
let vx = v(xdut.x)
let vsg2 = v(xdut.tail) - v(vcm)
let vtail = v(xdut.tail)
print vx vsg2 vtail
ac dec 10 10k 100k
let psrr_db = -db(v(vout)[0])
print psrr_db
.endc
.end
"""


def deck(corner, level):
    return f"* OTA with an ideal vcm\n" + header(CORNERS[corner]) + IDEAL + BODY.replace("LEVEL", f"{level}")


if __name__ == "__main__":
    level = float(sys.argv[2]) if len(sys.argv) > 2 else 0.6
    names = list(CORNERS) if sys.argv[1] == "all" else sys.argv[1].split(",")
    with ThreadPoolExecutor(8) as pool:
        results = list(pool.map(lambda n: run(deck(n, level), f"alone_{n}", ("vx", "vsg2", "vtail", "psrr_db")), names))
    for n, r in zip(names, results):
        print(n, {k: round(v, 4) for k, v in r.figures.items()})
