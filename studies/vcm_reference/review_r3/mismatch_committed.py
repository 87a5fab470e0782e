import sys

import numpy as np

import mismatch
from common import *

COMMITTED = r2["BASE"]


def body():
    text = mismatch.body()
    keep = []
    for line in text.split("\n"):
        if "xdut" in line and ("vf)" in line or "xmb" in line) and line.startswith(("let", "print")):
            continue
        if line.startswith("print offset"):
            line = "print " + line.split()[-1]
        if line.startswith("print h") and "_mb" in line:
            continue
        keep.append(line)
    return "\n".join(keep)


if __name__ == "__main__":
    for name in sys.argv[1].split(","):
        f = attempt(custom("committed block with mismatch copies", name, body(), COMMITTED), f"mismatch_committed_{name}", ("h1_m5_high",))
        if not isinstance(f, dict):
            print(name, f)
            continue
        m5 = np.array([f[f"h{i}_m5_high"] for i in range(1, mismatch.SAMPLES + 1)])
        vcm = np.array([f[f"vcm{i}_v"] for i in range(1, mismatch.SAMPLES + 1)])
        print(name, f"committed block: vcm {vcm.min():.4f} to {vcm.max():.4f} V, M5 margin at vcm+0.1 least {m5.min():.1f} mV, mean {m5.mean():.1f} mV, {int((m5 < 0).sum())} of {mismatch.SAMPLES} below 0")
