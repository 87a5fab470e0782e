"""Level and buffer mismatch against the window"""

import sys

import numpy as np

from common import WINDOW, custom, each, finish, margin, names, say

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

    # Read every copy at vcm and 0.1 V either side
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
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def report(name, f):
    take = lambda key: np.array([f[key.format(i)] for i in range(1, SAMPLES + 1)])
    vcm, level, offset, vos = take("vcm{}_v"), take("level{}_v"), take("offset{}_mv"), take("vos{}_mv")
    least = np.min([take("h{}_" + d.lower() + "_" + s) for d in WINDOW for s, _ in SHIFTS], axis=0)
    say(f"{name}: vcm mean {vcm.mean():.4f} sigma {vcm.std(ddof=1) * 1e3:.2f} mV range {vcm.min():.4f}..{vcm.max():.4f} | "
        f"level sigma {level.std(ddof=1) * 1e3:.2f} mV | buffer offset mean {offset.mean():+.2f} sigma {offset.std(ddof=1):.2f} mV | "
        f"least window margin {least.min():+.1f} mV, {int((least < 0).sum())} of {SAMPLES} samples below 0 | "
        f"input offset mean {vos.mean():+.2f} sigma {vos.std(ddof=1):.2f} mV")
    for s, _ in SHIFTS:
        for d in WINDOW:
            values = take("h{}_" + d.lower() + "_" + s)
            if values.min() < 0:
                say(f"  {d} at {s}: least {values.min():+.1f} mV, {int((values < 0).sum())} below 0")


# Usage: python mismatch.py CORNERS
if __name__ == "__main__":
    chosen = names(sys.argv[1])
    jobs = [(custom(f"R4 with {SAMPLES} mismatch copies", name, body()), f"mismatch_{name}", ("offset1_mv", f"h{SAMPLES}_m2_low"))
            for name in chosen]
    for name, result in each(chosen, jobs):
        report(name, result.figures)
    finish()
