"""Netlists of the committed sizing with the buffer's finger counts changed"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
OUT = ROOT / "build" / "studies" / "vcm_reference" / "r5" / "variants"
# Finger counts of each variant: the buffer's tail MB5, its sink MB6 and its source diode MB8
VARIANTS = {
    "tail3": {"MB5": 3},
    "tail4": {"MB5": 4},
    "tail8": {"MB5": 8},
    "tail4_half_ratio": {"MB5": 4, "MB6": 10, "MB8": 2},
}


def changed(text, fingers):
    for device, count in fingers.items():
        pattern = re.compile(rf"(\[device\.{device}\]\nl = [^\n]*\nw = [^\n]*\nnf = )\d+")
        if len(pattern.findall(text)) != 1:
            raise SystemExit(f"the sizing has no single entry for {device}")
        text = pattern.sub(lambda match: f"{match[1]}{count}", text)
    return text


if __name__ == "__main__":
    committed = (ROOT / "designs" / "integrator_ota" / "sizing.toml").read_text()
    for name in (sys.argv[1].split(",") if len(sys.argv) > 1 else VARIANTS):
        OUT.mkdir(parents=True, exist_ok=True)
        sizing = OUT / f"{name}.toml"
        sizing.write_text(changed(committed, VARIANTS[name]))
        subprocess.run([str(ROOT / ".venv" / "bin" / "ansatz-sizer"), "netlist", "--sizing", str(sizing),
                        "--out", str(OUT / name)], check=True, stdout=subprocess.DEVNULL)
        print(f"wrote {OUT / name}", flush=True)
