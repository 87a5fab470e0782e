#!/usr/bin/env python3
"""Zero of the Miller branch from its AC run"""

import csv
import sys
import numpy as np

folder = sys.argv[1]
bands = [(1e6, 100e6), (1e6, 300e6)]
rows = list(csv.DictReader(open(f"{folder}/values.csv")))
print("corner formula_mhz " + " ".join(f"fit_{int(low/1e6)}_{int(high/1e6)}_mhz error_pct" for low, high in bands))
for row in rows:
    corner = row["corner"]
    data = np.loadtxt(f"{folder}/{corner}/zero_branch.txt")
    frequency = data[:, 0]
    ratio = data[:, 1] + 1j * data[:, 2]
    formula = float(row["zero_formula_mhz"])
    cells = []
    for low, high in bands:
        pick = (frequency >= low) & (frequency <= high)
        s = 2j * np.pi * frequency[pick]
        h = ratio[pick]

        # fit (a0 + a1 s) / (1 + b1 s), linear in a0, a1, b1
        matrix = np.stack([np.ones_like(s), s, -s * h], axis=1)
        stacked = np.vstack([matrix.real, matrix.imag])
        target = np.concatenate([h.real, h.imag])
        (a0, a1, b1), *_ = np.linalg.lstsq(stacked, target, rcond=None)

        # a zero at s = -a0/a1, written as a signed frequency (negative in the left half plane)
        zero_mhz = -(a0 / a1) / (2 * np.pi) / 1e6
        cells.append(f"{zero_mhz:.1f} {100 * (zero_mhz - formula) / formula:+.1f}")
    print(corner, f"{formula:.1f}", " ".join(cells), f"a0={a0:.4g} a1={a1:.4g} b1={b1:.4g}")
