"""Copies of an extracted netlist with the wiring capacitors of some nets set to nothing, or its wiring resistors shorted"""

import re
import shutil
import sys
from pathlib import Path

from common import ROOT, STUDY, say

OUT = STUDY / "wiring"
GROUPS = {
    "all": None,
    "pin": ("vcm",),
    "mirrors": ("bda", "bdb", "bpd"),
    "tailnode": ("btail",),
    "levelnodes": ("level", "shift"),
    "bias": ("ibf", "cmn", "ibias"),
    "amp": ("x", "mir", "tail", "vout"),
}


def net(name):
    return name.split("__")[0]


def changed(text, group):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if group == "shorted" and fields and fields[0].startswith("Rw"):
            fields[3] = "0.01"
            line = " ".join(fields)
        elif group != "shorted" and fields and fields[0].startswith("Cw"):
            nets = GROUPS[group]
            if nets is None or net(fields[1]) in nets or net(fields[2]) in nets:
                fields[3] = "1e-21"
                line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Usage: python wiring.py FOLDER GROUPS, FOLDER holding an extracted integrator_ota.spice and its bias.spice
if __name__ == "__main__":
    source = Path(sys.argv[1]).resolve()
    groups = sys.argv[2].split(",")
    unknown = [group for group in groups if group not in GROUPS and group != "shorted"]
    if unknown:
        raise SystemExit(f"no such group: {', '.join(unknown)} (the groups are {', '.join(GROUPS)} and shorted)")
    text = (source / "integrator_ota.spice").read_text()
    if not re.search(r"(?m)^Cw\d+ ", text) or not (source / "bias.spice").is_file():
        raise SystemExit(f"{source} holds no extracted netlist with wiring capacitors beside a bias.spice")
    for group in groups:
        folder = OUT / f"{source.name}_{group}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "integrator_ota.spice").write_text(changed(text, group))
        shutil.copy(source / "bias.spice", folder / "bias.spice")
        say(f"wrote {folder.relative_to(ROOT)}")
