"""Netlists of the committed sizing with the buffer's fingers changed"""

import re
import sys

from common import ROOT, STUDY, say
from ansatz_sizer.netlist import generate

OUT = STUDY / "variants"
# Finger counts of each variant: the buffer's tail MB5, its sink MB6 and its source diode MB8
VARIANTS = {
    "tail3": {"MB5": 3},
    "tail4": {"MB5": 4},
    "tail8": {"MB5": 8},
    "tail4_half_ratio": {"MB5": 4, "MB6": 10, "MB8": 2},
    "equal_ratio": {"MB6": 5},
}


def resized(text, fingers):
    for device, count in fingers.items():
        pattern = re.compile(rf"(\[device\.{device}\]\nl = [^\n]*\nw = [^\n]*\nnf = )\d+")
        if len(pattern.findall(text)) != 1:
            raise SystemExit(f"the sizing has no single entry for {device}")
        text = pattern.sub(lambda match: f"{match[1]}{count}", text)
    return text


# Usage: python variants.py [NAMES]
if __name__ == "__main__":
    chosen = sys.argv[1].split(",") if len(sys.argv) > 1 else list(VARIANTS)
    unknown = [name for name in chosen if name not in VARIANTS]
    if unknown:
        raise SystemExit(f"no such variant: {', '.join(unknown)} (the variants are {', '.join(VARIANTS)})")
    committed = (ROOT / "designs" / "integrator_ota" / "sizing.toml").read_text()
    OUT.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        sizing = OUT / f"{name}.toml"
        sizing.write_text(resized(committed, VARIANTS[name]))
        _, ran, _ = generate(sizing, OUT / name)
        say(f"wrote {(OUT / name).relative_to(ROOT)} ({ran} path)")
