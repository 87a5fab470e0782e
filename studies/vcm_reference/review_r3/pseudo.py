import sys
from concurrent.futures import ThreadPoolExecutor

from common import *

DEVICES = ("MR1", "MR2") + BUFFER + ("M9", "M10", "M11", "M12", "M1", "M2", "M3", "M4", "M5", "M8")


def body():
    lines = [BIAS, "vdd vdd 0 {vdd}", ".nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}",
             "ib ibias 0 {ibias}", "xdut vinp vout vout vcm ibias vdd 0 integrator_ota",
             "cl vout 0 {cload}", "vin vinp vcm dc 0 ac 1", ".control", "op",
             f"let r_pseudo_gohm = (1 / {device('MR1')}[gds] + 1 / {device('MR2')}[gds]) / 1e9",
             "let f_corner_hz = 1 / (2 * pi * r_pseudo_gohm * 1e9 * 1.8e-12)",
             "print r_pseudo_gohm f_corner_hz",
             "noise v(vcm) vin lin 1 10k 10k 1", "setplot noise1"]
    for name in DEVICES:
        tag = name.lower()
        kind = 'pfet' if name in PFETS else 'nfet'
        lines.append(f"let n_{tag} = onoise.m.xdut.x{tag}.msky130_fd_pr__{kind}_01v8_lvt * 1e9")
        lines.append(f"let f_{tag} = onoise.m.xdut.x{tag}.msky130_fd_pr__{kind}_01v8_lvt.1overf * 1e9")
        lines.append(f"print f_{tag}")
        lines.append(f"print n_{tag}")
    lines += ["let n_total = onoise_spectrum * 1e9", "print n_total", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def one(name):
    return name, attempt(custom("pseudo-resistor and pin noise split", name, body()), f"pseudo_{name}", ("r_pseudo_gohm", "n_total"))


if __name__ == "__main__":
    names = sys.argv[1].split(",") if sys.argv[1] != "all" else list(CORNERS)
    with ThreadPoolExecutor(2) as pool:
        for name, f in pool.map(one, names):
            if not isinstance(f, dict):
                print(name, f, flush=True)
                continue
            top = sorted(((v, k) for k, v in f.items() if k.startswith("n_") and k != "n_total"), reverse=True)[:5]
            print(name, f"R {f['r_pseudo_gohm']:.4g} GOhm corner {f['f_corner_hz']:.4g} Hz pin noise {f['n_total']:.1f} nV/rtHz",
                  "largest", [(k[2:], round(v, 1), round(f['f_' + k[2:]], 1)) for v, k in top], flush=True)
