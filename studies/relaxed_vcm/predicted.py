"""Predicted input window of the relaxed OTA at both vcm sources"""

import argparse

from common import CORNERS, FIRST, ROOT, SECOND, say
from ansatz_sizer import lut, size
from ansatz_sizer.requirement import load_requirement
from ansatz_sizer.sizing import load

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizing", default=ROOT / "designs" / SECOND / "sizing.toml",
                        help="the relaxed OTA's sizing (default: the committed one)")
    args = parser.parse_args()
    requirement = load_requirement(ROOT / "requirements" / "second_integrator.toml")
    corners = list(CORNERS.values())
    tables = lut.load_tables(corners)
    relaxed = load(args.sizing)
    candidate = size.design_from_sizing(relaxed)
    for label, sizing in (("first block's pin", load(ROOT / "designs" / FIRST / "sizing.toml")), ("own reference", relaxed)):
        levels = size.levels_of(sizing, corners)
        windows = size.windows_of(tables, corners, candidate, requirement, levels)
        say(f"vcm from the {label}: level and window (vcm and vcm +/- {requirement.step:g} V keep {requirement.headroom * 1e3:.0f} mV over VDSAT)")
        least = []
        for corner, (low, high, below, above), level in zip(corners, windows, levels):
            margin = min(level[0] - low, high - level[0])
            least.append((margin, corner.name))
            say(f"  {corner.name:13s} vcm {level[0]:.3f} V, window {low:.3f} V ({below}) to {high:.3f} V ({above}), "
                f"level {margin * 1e3:+4.0f} mV inside")
        margin, where = min(least)
        say(f"  least {margin * 1e3:+.0f} mV at {where}")
