"""Level generator candidates: vcm against each corner's window, the OTA's devices left as they are"""

import ast
import sys
from common import mos, deck, run_all, names, window, CORNERS

# vdd -> MLA (pfet source, gate ibias) -> s;  s -> MLN (nfet diode) -> vss;
# s -> MLP (pfet lvt diode, a replica of M2's density) -> o;  o -> MLS (nfet sink on cmn) -> vss.
DEFAULT = dict(nfa=4, la=2, kn="ns", ln=2, nfn=1, wn=1, lp=0.75, nfp=7, nfs=1, ls=1)


def level(p):
    return (mos("MLA", "p", "s", "ibias", "vdd", "vdd", p["la"], p["nfa"], 2)
            + mos("MLN", p["kn"], "s", "s", "vss", "vss", p["ln"], p["nfn"], p["wn"])
            + mos("MLP", "p", "vcm", "vcm", "s", "s", p["lp"], p["nfp"], 2)
            + mos("MLS", "n", "vcm", "cmn", "vss", "vss", p["ls"], p["nfs"], 1))


BODY = """
.param ibias = 2.5e-06
.param cload = 2e-12
vdd vdd 0 dc {vdd} ac 1
ib ibias 0 {ibias}
cl vout 0 {cload}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
.control
op
let vcm_v = v(vcm)
let vs_v = v(xdut.s)
print vcm_v vs_v
.endc
.end
"""

if __name__ == "__main__":
    corners = names(sys.argv[1])
    variants = ast.literal_eval(sys.argv[2])
    edges = window()
    for tag, change in variants:
        p = dict(DEFAULT, **change)
        results = run_all([(deck("level", n, level(p), BODY), f"level_{tag}_{n}", ("vcm_v", "vs_v")) for n in corners])
        worst = 1.0
        for n, r in zip(corners, results):
            if isinstance(r, str):
                print(tag, n, r)
                continue
            v = r.figures["vcm_v"]
            low, high = edges[n]
            margin = min(v - low, high - v)
            worst = min(worst, margin)
            print(f"{tag} {n:14s} vcm {v:.3f} window {low:.3f}..{high:.3f} margin {1000*margin:6.1f} mV  s {r.figures['vs_v']:.3f}")
        print(f"{tag} least margin {1000*worst:.1f} mV")
