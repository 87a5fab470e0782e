# Offset against phase margin over the screened grid, at the committed reference level
import json
import sys
from pathlib import Path

import numpy as np

from ansatz_sizer import size
from ansatz_sizer.lut import load_tables
from ansatz_sizer.prediction import load_requirement, predict
from ansatz_sizer.sizing import load
from ansatz_sizer.spice import corners_from_limits

sys.argv, grid_path, requirement_path, out = sys.argv[:1], *sys.argv[1:4]
exec(open(Path(__file__).with_name("grid_setup.py")).read())
MULTIPLIERS = tuple(grid.get("M6_MULTIPLIERS", (1.0,)))
BOUNDS = tuple(grid.get("BOUNDS", (17.5, 16, 14, 12, 10, 9, 8, 7, 6.15)))
requirement = load_requirement(requirement_path)
corners = corners_from_limits()
tables = load_tables(corners)
levels = size.levels_of(load("designs/integrator_ota/sizing.toml"), corners)
row_limits = size.limits()

# Screen the grid as the search does, with every margin spent
zero = size.spent(requirement, requirement.margins.keys())
goals = size.targets(row_limits, zero)
design = size.shapes()
design["nf5"] = size.tail_fingers(tables, corners, design, goals["unity_gain_bandwidth"], zero)
design = size.take(design, ~np.isnan(design["nf5"]))
active = size.expand(design, size.SECOND_STAGE_LENGTHS, "l6")
parts, founds, supplies = [], [], []
for count in size.OUTPUT_FINGERS:
    active["nf7"] = np.full_like(active["ibias"], count)
    active["nf6"] = size.second_stage_fingers(tables, active)

    # Let M6 run at other current densities than the mirror's, and leave the systematic offset to the prediction
    trial = size.expand(active, MULTIPLIERS, "m6_scale")
    trial["nf6"] = np.maximum(1, np.round(trial["nf6"] * trial.pop("m6_scale")))
    found, supply = size.screen(tables, corners, trial, zero, levels)
    parts.append(dict(trial)), founds.append(found), supplies.append(supply)
design, found, supply = size.concatenate(parts), size.concatenate(founds), np.concatenate(supplies)
print(f"{len(supply)} candidates screened", flush=True)

# Keep the candidates that meet every row at its limit except phase margin, offset and the step rows
misses = size.misses_of(found, goals, row_limits)
others = ["gain", "unity_gain_bandwidth", "slew_rise", "slew_fall", "supply_current", "headroom"]
ok = size.meets(misses, others)
print(f"{int(ok.sum())} meet {', '.join(others)}", flush=True)

# Best screened phase margin within each offset bound, then the exact figures of that candidate
result = []
for bound in BOUNDS:
    pool = np.flatnonzero(ok & (found["input_offset"] <= bound))
    if not len(pool):
        result.append({"bound_mv": bound, "count": 0})
        print(f"offset <= {bound} mV: none", flush=True)
        continue
    order = pool[np.argsort(-found["phase_margin"][pool])][:5]
    best = None
    for index in order:
        figures, _ = predict(tables, corners, size.take(design, np.array([index])), zero, levels, exact=True)
        pm = float(np.nanmin(figures["pm_deg"][:, 0]))
        if best is None or pm > best[0]:
            best = (pm, index, figures)
    pm, index, figures = best
    row = {"bound_mv": bound, "count": int(len(pool)), "screen_pm": float(found["phase_margin"][index]),
           "exact_pm": pm, "pm_corner": corners[int(np.nanargmin(figures["pm_deg"][:, 0]))].name,
           "vos_mv": float(np.nanmax(figures["vos_mv"][:, 0])),
           "vos_corner": corners[int(np.nanargmax(figures["vos_mv"][:, 0]))].name,
           "ugbw_mhz": float(np.nanmin(figures["ugbw_mhz"][:, 0])), "gain_db": float(np.nanmin(figures["gain_db"][:, 0])),
           "gain_low_db": float(np.nanmin(figures["gain_low_db"][:, 0])),
           "idd_ua": float(np.nanmax(figures["idd_ua"][:, 0])),
           "design": {key: float(value[index]) for key, value in design.items()}}
    result.append(row)
    print(json.dumps({key: value for key, value in row.items() if key != "design"}), row["design"], flush=True)
open(out, "w").write(json.dumps(result, indent=1))
