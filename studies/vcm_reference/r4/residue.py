"""Pin and level residue at the end of each sharing phase of a vcm_load run"""

import sys

import numpy as np

PERIOD = 244.140625

# Usage: python3 residue.py RUN_FOLDER
if __name__ == "__main__":
    data = np.loadtxt(f"{sys.argv[1]}/wave.txt")
    time, pin, level, bias = data[:, 0] * 1e9, data[:, 1], data[:, 3], data[:, 11]
    quiet = [np.interp(100, time, x) for x in (pin, level, bias)]
    for k in range(1, int(time[-1] // PERIOD) + 1):
        for before in (80, 60, 40, 20, 10, 3.5):
            point = k * PERIOD - before
            shift = [1e6 * (np.interp(point, time, x) - q) for x, q in zip((pin, level, bias), quiet)]
            print(f"share {k} {point:8.2f} ns  pin {shift[0]:9.1f} uV  lev {shift[1]:8.1f} uV  ibias {shift[2]:7.1f} uV")
