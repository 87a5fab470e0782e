"""vcm buffer R2: a symmetrical follower fed straight from the filter node"""

import ast
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import spice
from ansatz_sizer.spice import header, run
spice.RUNS = ROOT / "build" / "studies" / "vcm_reference" / "runs"
BASE = (ROOT / "build" / "integrator_ota" / "integrator_ota.spice").read_text()

def mos(name, kind, d, g, s, b, l, nf, w1):
    w = w1 * nf
    return (f"x{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8_lvt w={w} l={l} nf={nf} "
            f"ad={0.29*w:.3f} as={0.29*w:.3f} pd={2*(w+0.58*nf):.3f} ps={2*(w+0.58*nf):.3f}\n")

def netlist(p):
    text = BASE.replace("+ vcm vcm vdd vdd", "+ vraw vraw vdd vdd").replace("+ vcm cmn vss vss", "+ vraw cmn vss vss")
    e = ""
    if p["cf"]:
        e += mos("MR1", "pfet", "rmid", "rmid", "vraw", "vraw", 1, 1, 1)
        e += mos("MR2", "pfet", "rmid", "rmid", "vf", "vf", 1, 1, 1)
        e += f"xCF vf vss sky130_fd_pr__cap_mim_m3_1 w={p['cf']} l={p['cf']}\n"
    else:
        # No pseudo-resistor: the buffer follows the raw level, held by a capacitor of side 'hold'
        text = text.replace("+ vraw vraw vdd vdd", "+ vf vf vdd vdd").replace("+ vraw cmn vss vss", "+ vf cmn vss vss")
        if p.get("hold"):
            e += f"xCF vf vss sky130_fd_pr__cap_mim_m3_1 w={p['hold']} l={p['hold']}\n"
    if p.get("cp"):
        e += f"xCP vcm vss sky130_fd_pr__cap_mim_m3_1 w={p['cp']} l={p['cp']}\n"
    # symmetrical OTA follower: pair, two nfet diodes, nfet mirror K to the output,
    # 1:1 nfet mirror into a pfet diode, pfet mirror K to the output
    e += mos("MB5", "pfet", "btail", "ibias", "vdd", "vdd", 2, p["tail"], 2)
    e += mos("MB1", "pfet", "da", "vf", "btail", "btail", p["lp"], p["pair"], 2)
    e += mos("MB2", "pfet", "db", "vcm", "btail", "btail", p["lp"], p["pair"], 2)
    e += mos("MB3", "nfet", "da", "da", "vss", "vss", p["ln"], p["nd"], 1)
    e += mos("MB4", "nfet", "db", "db", "vss", "vss", p["ln"], p["nd"], 1)
    e += mos("MB6", "nfet", "vcm", "da", "vss", "vss", p["ln"], p["nd"] * p["k"], 1)
    e += mos("MB7", "nfet", "pd", "db", "vss", "vss", p["ln"], p["nd"], 1)
    e += mos("MB8", "pfet", "pd", "pd", "vdd", "vdd", p["lpm"], p["pd"], 2)
    e += mos("MB9", "pfet", "vcm", "pd", "vdd", "vdd", p["lpm"], p["pd"] * p["k"], 2)
    return text.replace(".ENDS", e + ".ENDS")

TIGHT = ".option chgtol=1e-20 reltol=1e-5 abstol=1e-15 vntol=1e-8"
DEFAULT = dict(cf=30, cp=0, tail=3, pair=4, lp=0.75, ln=1, nd=1, k=6, lpm=1, pd=1)
# The proposal R3: mirrors at L = 0.5 um, a 4-finger tail and a ratio of 8
R3 = dict(DEFAULT, ln=0.5, lpm=0.5, tail=4, pair=5, k=8)

def deck(bench, corner, p, extra=""):
    b = (ROOT / "benches" / f"{bench}.sp").read_text()
    b = b.replace(".include $ROOT/build/integrator_ota/bias.spice", ".param ibias = 2.5e-06\n.param cload = 2e-12")
    b = b.split("\n", 1)[1]
    if extra:
        b = b.replace(".endc", extra + "\n.endc")
    if p.get("tight"):
        # Resolve microvolts: the default reltol is about 0.7 mV at vcm, and the default chgtol lets
        # a floating node drift by more than the row
        b = b.replace(".option method=gear", ".option method=gear\n" + TIGHT)
    return "* vcm buffer R2\n" + header(corner) + netlist(p) + b

CORNERS = {c.name: c for c in spice.corners_from_limits()}
FIG = {"vcm_load": ("vcm_error_uv",), "psrr": ("psrr_db",), "noise": ("vn_nvrthz",), "supply": ("idd_ua",)}
PROBE = ("meas tran vf0 find v(xdut.vf) at=100n\nmeas tran vf1 find v(xdut.vf) at=728.92n\n"
         "meas tran v700 find v(vcm) at=700n\nmeas tran v715 find v(vcm) at=715n")

def sweep(bench, names, variants, parallel=4):
    jobs = []
    for n in names:
        for tag, change in variants:
            p = dict(DEFAULT, **change)
            jobs.append((deck(bench, CORNERS[n], p, PROBE if bench == "vcm_load" else ""), f"{bench}_{n}_{tag}", FIG[bench]))
    def attempt(job):
        try:
            return run(*job)
        except Exception as error:
            return str(error)[:400]
    with ThreadPoolExecutor(parallel) as pool:
        results = list(pool.map(attempt, jobs))
    for (d, name, f), r in zip(jobs, results):
        print(name, {k: round(v, 7) for k, v in r.figures.items()} if hasattr(r, "figures") else r)

# Usage: python3 buffer_r2.py BENCH CORNER[,CORNER...] "[('tag', {changes}), ...]" [PARALLEL]
# Changes apply to DEFAULT; {'r3': True} starts from R3 instead.
if __name__ == "__main__":
    bench = sys.argv[1]
    names = list(CORNERS) if sys.argv[2] == "all" else sys.argv[2].split(",")
    variants = [(tag, dict(R3, **change) if change.pop("r3", False) else change)
                for tag, change in ast.literal_eval(sys.argv[3])]
    sweep(bench, names, variants, int(sys.argv[4]) if len(sys.argv) > 4 else 4)
