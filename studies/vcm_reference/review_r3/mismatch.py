import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import *

SAMPLES = 30


def path(index, name):
    return device(name).replace("xdut.", f"xdut{index}.")


def body():
    lines = [BIAS, ".param MC_MM_SWITCH=1", "vdd vdd 0 {vdd}"]
    for index in range(1, SAMPLES + 1):
        lines += [f"ib{index} ibias{index} 0 {{ibias}}",
                  f"xdut{index} vinp{index} vout{index} vout{index} vcm{index} ibias{index} vdd 0 integrator_ota",
                  f"cl{index} vout{index} 0 {{cload}}",
                  f"vshift{index} vinp{index} vcm{index} dc 0",
                  f".nodeset v(vout{index})={{vdd - 0.8}} v(vcm{index})={{vdd - 0.8}}"]
    lines += [".control", "op"]
    for index in range(1, SAMPLES + 1):
        lines += [f"let offset{index}_mv = (v(vcm{index}) - v(xdut{index}.vf)) * 1e3",
                  f"let vcm{index}_v = v(vcm{index})",
                  f"print offset{index}_mv vcm{index}_v"]
        for name in ("MB5", "MB1", "MB6", "MB9"):
            lines += [f"let h{index}_{name.lower()} = (abs({path(index, name)}[vds]) - abs({path(index, name)}[vdsat]) - 0.05) * 1e3",
                      f"print h{index}_{name.lower()}"]
    lines += [f"alter vshift{index} dc = 0.1" for index in range(1, SAMPLES + 1)] + ["op"]
    for index in range(1, SAMPLES + 1):
        lines += [f"let h{index}_m5_high = (abs({path(index, 'M5')}[vds]) - abs({path(index, 'M5')}[vdsat]) - 0.05) * 1e3",
                  f"print h{index}_m5_high"]
    lines += [f"alter vshift{index} dc = -0.1" for index in range(1, SAMPLES + 1)] + ["op"]
    for index in range(1, SAMPLES + 1):
        for name in ("M2", "M6"):
            lines += [f"let h{index}_{name.lower()}_low = (abs({path(index, name)}[vds]) - abs({path(index, name)}[vdsat]) - 0.05) * 1e3",
                      f"print h{index}_{name.lower()}_low"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def one(name):
    return name, attempt(custom(f"R3 with {SAMPLES} mismatch copies", name, body()), f"mismatch_{name}", ("offset1_mv",))


if __name__ == "__main__":
    names = sys.argv[1].split(",")
    with ThreadPoolExecutor(3) as pool:
        for name, f in pool.map(one, names):
            if not isinstance(f, dict):
                print(name, f, flush=True)
                continue
            (OUT / "decks" / f"mismatch_{name}.figures").write_text(repr(f))
            offsets = np.array([f[f"offset{i}_mv"] for i in range(1, SAMPLES + 1)])
            m5 = np.array([f[f"h{i}_m5_high"] for i in range(1, SAMPLES + 1)])
            vcm = np.array([f[f"vcm{i}_v"] for i in range(1, SAMPLES + 1)])
            low = {k: min(f[f"h{i}_{k}"] for i in range(1, SAMPLES + 1)) for k in ("mb5", "mb1", "mb6", "mb9", "m2_low", "m6_low")}
            print(name, f"buffer offset mean {offsets.mean():+.2f} mV sigma {offsets.std(ddof=1):.2f} mV "
                  f"range {offsets.min():+.2f} to {offsets.max():+.2f} | vcm {vcm.min():.4f} to {vcm.max():.4f} V | "
                  f"M5 margin at vcm+0.1: least {m5.min():.1f} mV, {int((m5 < 0).sum())} of {SAMPLES} below 0 | least", {k: round(v, 1) for k, v in low.items()}, flush=True)
