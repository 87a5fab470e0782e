"""Pin waveform of a vcm_load run, read from its wave.txt"""

import sys

import numpy as np

COLUMNS = ("vcm", "lev", "da", "pd", "btail", "ibias")

# Usage: python3 wave.py RUN_FOLDER [TIME_NS ...]
if __name__ == "__main__":
    data = np.loadtxt(f"{sys.argv[1]}/wave.txt")
    time = data[:, 0] * 1e9
    points = [float(x) for x in sys.argv[2:]] or [100, 122, 123, 125, 130, 140, 150, 160, 180, 200, 220, 240, 360, 480, 600, 700, 728.92]
    for point in points:
        row = data[np.argmin(abs(time - point))]
        print(f"{point:8.2f} ns " + " ".join(f"{name} {row[2 * i + 1]:.6f}" for i, name in enumerate(COLUMNS)))
