"""Second integrator's sampling charge from the loop"""

import sys

import numpy as np

from common import ROOT, say

sys.path.insert(0, str(ROOT))
from ansatz_sizer.model.loop import Amplifier, Loop, trajectory  # noqa: E402
from ansatz_sizer.model.search import load_study  # noqa: E402

# Lab units: slew rates of the sky130 loop over 0.15
SCALE = 0.3 / 2.0
CI2_PF = 1.0

if __name__ == "__main__":
    study = load_study(ROOT / "requirements" / "second_integrator.toml")
    loop = study.loop
    first = Amplifier(10 ** (60 / 20), 8e6 / SCALE, 20e6)
    second = Amplifier(10 ** (50 / 20), 4e6 / SCALE, 10e6)
    peaks = []
    for offset in (-0.5, -0.3333, -0.1667, 0.0, 0.1667, 0.3333, 0.5):
        amplitude = loop.amplitude_v * 10 ** (offset / 20)
        path = trajectory(loop, first, second, amplitude)
        peak = float(max(np.abs(path.x1_sampled).max(), np.abs(path.x1_transferred).max()))
        peaks.append(peak)
        say(f"amplitude {amplitude:.4f} V: largest |x1| {peak:.4f} V in the lab's units, {peak * SCALE * 1e3:.1f} mV "
            "in the sky130 loop")
    cs2 = loop.ki2 * CI2_PF
    step = max(peaks) * SCALE
    say(f"Cs2 = ki2 Ci2 = {loop.ki2:g} x {CI2_PF:g} pF = {cs2:.2f} pF; largest x1 - vcm {step * 1e3:.1f} mV; "
        f"charge on each clock edge {cs2 * step:.4f} pC against 0.45 pC of the first integrator's share")
