# Phase budget of one candidate from the analytic loop, at the corner of least phase margin
import json
import math
import sys

import numpy as np

from ansatz_sizer import size
from ansatz_sizer.lut import corner_key, load_tables
from ansatz_sizer.prediction import Circuit, load_requirement, mim_corners, mim_scale
from ansatz_sizer.sizing import load
from ansatz_sizer.spice import corners_from_limits

requirement = load_requirement(sys.argv[1])
design = {key: np.array([float(value)]) for key, value in json.loads(sys.argv[2]).items()}
corners = corners_from_limits()
tables = load_tables(corners)
levels = size.levels_of(load("designs/integrator_ota/sizing.toml"), corners)

# Take the phase-margin corner with the MIM low, as the sizer judges it
index = [corner.name for corner in corners].index(sys.argv[3] if len(sys.argv) > 3 else "ss_hot_high")
corner = corners[index]
circuit = Circuit(tables[corner_key(corner.process, corner.temp)], corner.vdd, design, requirement, levels[index])
circuit.mim = mim_scale(design["cc_side"], mim_corners(), "low")
op, caps, miller = circuit.op, circuit.capacitances(), circuit.miller()
gm1, gm6, gm3 = op["M2"]["gm"], op["M6"]["gm"], op["M3"]["gm"]
poles = {
    "output pole": gm6 * miller / (caps["x"] * caps["out"] + miller * (caps["x"] + caps["out"])),
    "right-half-plane zero": gm6 / miller,
    "mirror pole": gm3 / caps["mir"],
    "mirror zero": 2 * gm3 / caps["mir"],
    "pair zero": gm1 / np.abs(op["M1"]["cdg"]),
}
unity, margin = circuit.analytic_loop()

# Print each term's phase at the crossing, the mirror zero as a gain
print(f"{corner.name}: unity-gain frequency {unity[0] / 1e6:.1f} MHz, phase margin {margin[0]:.1f} deg")
print(f"Cc {miller[0] * 1e15:.0f} fF, x {caps['x'][0] * 1e15:.0f} fF, out {caps['out'][0] * 1e15:.0f} fF, "
      f"mir {caps['mir'][0] * 1e15:.0f} fF")
for name, omega in poles.items():
    phase = math.degrees(math.atan(2 * math.pi * unity[0] / omega[0]))
    print(f"{name}: {omega[0] / (2 * math.pi) / 1e6:.0f} MHz, {'-' if name == 'mirror zero' else ''}{phase:.1f} deg")
