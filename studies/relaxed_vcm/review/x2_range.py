# Largest integrator excursions in the sky130 loop at the requirement's amplitudes
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from ansatz_sizer import ROOT
from ansatz_sizer.model.loop import trajectory
from ansatz_sizer.model.search import load_study, lab_amplifier

study = load_study(ROOT / "requirements" / "second_integrator.toml")
scale = study.sky130_full_scale / study.loop.full_scale
print(f"sky130 scale {scale}, amplitudes {np.round(study.amplitudes, 4)}")
for label, point in (("locked limits", (50, 4, 10)), ("sized block typical", (61, 10, 12.9))):
    second = lab_amplifier({"gain_db": np.full(len(study.amplitudes), point[0]),
                            "slew_vus": np.full(len(study.amplitudes), point[1]),
                            "gbw_mhz": np.full(len(study.amplitudes), point[2])}, study.slew_scale)
    first, second = study.pair(second)
    track = trajectory(study.loop, first, second, study.amplitudes)
    for name in ("x1_sampled", "x1_transferred", "x2_sampled", "x2_transferred"):
        values = np.abs(getattr(track, name))
        peak = values.max(axis=-1)
        print(f"{label:20s} {name:15s} largest |x| lab {peak.max():.4f} V, sky130 {peak.max() * scale * 1e3:6.1f} mV,"
              f" 99.9th pct {np.percentile(values, 99.9) * scale * 1e3:6.1f} mV, per amplitude {np.round(peak * scale * 1e3, 1)}")
