#!/usr/bin/env python3
"""Slew waveforms of the probed runs"""

import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

out = sys.argv[1]
folders = sys.argv[2:]
figure, axes = plt.subplots(3, 1, figsize=(9, 10), sharex=True)
for folder in folders:
    data = np.loadtxt(f"{folder}/slew_probe.txt")
    time = data[:, 0] * 1e9
    name = folder.rstrip("/").split("/")[-1]
    axes[0].plot(time, data[:, 1], label=f"vout {name}")
    axes[1].plot(time, data[:, 3], label=f"x {name}")
    axes[2].plot(time, data[:, 9], label=f"VGS-VT {name}")
    axes[2].plot(time, data[:, 11], "--", label=f"|VDS| {name}")
for axis in axes:
    axis.legend(fontsize=7)
    axis.grid(True)
axes[2].set_xlabel("time (ns)")
figure.savefig(out, dpi=80)
print(f"wrote {out}")
