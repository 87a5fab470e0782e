"""Level and buffer mismatch against the window"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import *

SAMPLES = 30
SHIFTS = (("mid", 0.0), ("high", 0.1), ("low", -0.1))


def body():
    lines = [".param MC_MM_SWITCH=1", "vdd vdd 0 {vdd}"]
    for index in range(1, SAMPLES + 1):
        lines += [f"ib{index} ibias{index} 0 {{ibias}}",
                  f"xdut{index} vinp{index} vout{index} vout{index} vcm{index} ibias{index} vdd 0 integrator_ota",
                  f"cl{index} vout{index} 0 {{cload}}",
                  f"vshift{index} vinp{index} vcm{index} dc 0",
                  f".nodeset v(vout{index})={{vdd - 0.8}} v(vcm{index})={{vdd - 0.8}}"]
    lines += [".control"]
    for label, shift in SHIFTS:
        lines += [f"alter vshift{index} dc = {shift}" for index in range(1, SAMPLES + 1)] + ["op"]
        for index in range(1, SAMPLES + 1):
            if label == "mid":
                lines += [f"let vcm{index}_v = v(vcm{index})", f"let level{index}_v = v(xdut{index}.level)",
                          f"let offset{index}_mv = (v(vcm{index}) - v(xdut{index}.level)) * 1e3",
                          f"let vos{index}_mv = (v(vout{index}) - v(vcm{index})) * 1e3",
                          f"print vcm{index}_v level{index}_v offset{index}_mv vos{index}_mv"]
            for name in WINDOW:
                lines += [f"let h{index}_{name.lower()}_{label} = {margin(name, f'xdut{index}')}",
                          f"print h{index}_{name.lower()}_{label}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def one(name):
    return name, attempt(custom(f"R4 with {SAMPLES} mismatch copies", name, body()), f"mismatch_{name}", ("offset1_mv", "h30_m2_low"))


if __name__ == "__main__":
    with ThreadPoolExecutor(3) as pool:
        for name, f in pool.map(one, names(sys.argv[1])):
            if not isinstance(f, dict):
                print(name, f, flush=True)
                continue
            (OUT / "decks" / f"mismatch_{name}.figures").write_text(repr(f))
            take = lambda key: np.array([f[key.format(i)] for i in range(1, SAMPLES + 1)])
            vcm, level, offset = take("vcm{}_v"), take("level{}_v"), take("offset{}_mv")
            least = np.min([take("h{}_" + d.lower() + "_" + s) for d in WINDOW for s, _ in SHIFTS], axis=0)
            print(f"{name}: vcm mean {vcm.mean():.4f} sigma {vcm.std(ddof=1)*1e3:.2f} mV range {vcm.min():.4f}..{vcm.max():.4f} | "
                  f"level sigma {level.std(ddof=1)*1e3:.2f} mV | buffer offset mean {offset.mean():+.2f} sigma {offset.std(ddof=1):.2f} mV | "
                  f"least window margin {least.min():+.1f} mV, {int((least < 0).sum())} of {SAMPLES} samples below 0", flush=True)
            for s, _ in SHIFTS:
                for d in WINDOW:
                    values = take("h{}_" + d.lower() + "_" + s)
                    if values.min() < 0:
                        print(f"  {d} at {s}: least {values.min():+.1f} mV, {int((values < 0).sum())} below 0", flush=True)
