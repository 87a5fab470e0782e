"""vcm reference R1: pseudo-resistor filter and a five-transistor follower"""

import itertools
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ansatz_sizer import spice
from ansatz_sizer.spice import header, run
spice.RUNS = ROOT / "build" / "studies" / "vcm_reference" / "runs"

BASE = (ROOT / "build" / "integrator_ota" / "integrator_ota.spice").read_text()

def mos(name, kind, d, g, s, b, l, nf, w1):
    w = w1 * nf
    ad = 0.29 * w1 * (nf // 2 + 1) if nf > 1 else 0.29 * w1
    return (f"x{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8_lvt w={w} l={l} nf={nf} "
            f"ad={0.29*w:.3f} as={0.29*w:.3f} pd={2*(w+0.58*nf):.3f} ps={2*(w+0.58*nf):.3f}\n")

def netlist(tail_nf=8, pair_nf=8, mirror_nf=2, cf_side=30, cpin_side=0, rkind="diodes"):
    text = BASE.replace("+ vcm vcm vdd vdd", "+ vraw vraw vdd vdd").replace("+ vcm cmn vss vss", "+ vraw cmn vss vss")
    assert text.count("vraw") == 3, text.count("vraw")
    extra = ""
    if rkind == "diodes":
        extra += mos("MR1", "pfet", "rmid", "rmid", "vraw", "vraw", 1, 1, 1)
        extra += mos("MR2", "pfet", "rmid", "rmid", "vf", "vf", 1, 1, 1)
    else:
        extra += f"rr vraw vf {rkind}\n"
    extra += f"xCF vf vss sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}\n"
    if cpin_side:
        extra += f"xCP vcm vss sky130_fd_pr__cap_mim_m3_1 w={cpin_side} l={cpin_side}\n"
    extra += mos("MB1", "pfet", "bm", "vf", "btail", "btail", 0.75, pair_nf, 2)
    extra += mos("MB2", "pfet", "vcm", "vcm", "btail", "btail", 0.75, pair_nf, 2)
    extra += mos("MB3", "nfet", "bm", "bm", "vss", "vss", 0.5, mirror_nf, 1)
    extra += mos("MB4", "nfet", "vcm", "bm", "vss", "vss", 0.5, mirror_nf, 1)
    extra += mos("MB5", "pfet", "btail", "ibias", "vdd", "vdd", 2, tail_nf, 2)
    text = text.replace(".ENDS", extra + ".ENDS")
    return text

def deck(bench, corner, **kw):
    b = (ROOT / "benches" / f"{bench}.sp").read_text()
    b = b.replace(".include $ROOT/build/integrator_ota/bias.spice", ".param ibias = 2.5e-06\n.param cload = 2e-12")
    return "* vcm reference R1\n" + header(corner) + netlist(**kw) + b.split("\n", 1)[1]

CORNERS = {c.name: c for c in spice.corners_from_limits()}
if __name__ == "__main__":
    names = sys.argv[1].split(",")
    tails = [int(x) for x in sys.argv[2].split(",")]
    bench = sys.argv[3] if len(sys.argv) > 3 else "vcm_load"
    fig = {"vcm_load": ("vcm_error_uv",), "psrr": ("psrr_db",), "noise": ("vn_nvrthz",), "supply": ("idd_ua",)}[bench]
    jobs = []
    for n, t in itertools.product(names, tails):
        jobs.append((deck(bench, CORNERS[n], tail_nf=t, pair_nf=max(2, t), mirror_nf=max(1, t // 4)), f"{bench}_{n}_{t}", fig))
    for (d, name, f) in jobs:
        try:
            r = run(d, name, f)
            print(name, r.figures if hasattr(r, "figures") else r)
        except Exception as e:
            print(name, "ERROR", str(e)[:300])
