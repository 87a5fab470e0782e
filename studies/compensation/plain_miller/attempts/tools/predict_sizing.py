# Predicted figures of a sizing file, with the MIM at its corners and at nom
import json
import sys

import numpy as np

from ansatz_sizer import size
from ansatz_sizer.lut import load_tables
from ansatz_sizer.prediction import load_requirement, predict
from ansatz_sizer.sizing import load
from ansatz_sizer.spice import corners_from_limits

sizing_path, requirement_path, out = sys.argv[1:4]
requirement = load_requirement(requirement_path)
corners = corners_from_limits()
tables = load_tables(corners)
sizing = load(sizing_path)
design = size.design_from_sizing(sizing)
levels = size.levels_of(sizing, corners)

# Predict both ways and keep one row a corner
found = {}
for label, mim in (("mim", True), ("nom", False)):
    figures, _ = predict(tables, corners, design, requirement, levels, exact=True, mim=mim)
    found[label] = {corner.name: {key: float(np.asarray(value)[index, 0]) for key, value in figures.items()
                                  if np.asarray(value).ndim == 2}
                    for index, corner in enumerate(corners)}
open(out, "w").write(json.dumps(found, indent=1))
for name in ("typical", "ss_hot_high", "fs_cold_low"):
    row = found["mim"][name]
    print(f"{name}: pm {row['pm_deg']:.2f} (nom {found['nom'][name]['pm_deg']:.2f}), ugbw {row['ugbw_mhz']:.2f} "
          f"(nom {found['nom'][name]['ugbw_mhz']:.2f}), sigma {row['sigma_mv']:.3f}, vos {row['vos_mv']:.2f}")
