#!/usr/bin/env python3
"""Wiring allowance of the requirement file as lumped capacitors"""

import argparse
import sys
import tomllib
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("netlist")
parser.add_argument("out")
parser.add_argument("--fringe-node", default="x", help="node that carries the x_to_vout allowance")
args = parser.parse_args()

wiring = tomllib.loads((Path(__file__).resolve().parents[1] / "requirements" / "first_integrator.toml").read_text())["wiring"]
ground_x = wiring["x_ff"] - wiring["x_to_vout_ff"]
lines = ["* wiring allowance of requirements/first_integrator.toml, a review study only",
         f"cwx x vss {ground_x}f",
         f"cwxv {args.fringe_node} vout {wiring['x_to_vout_ff']}f",
         f"cwm mir vss {wiring['mir_ff']}f",
         f"cwt tail vss {wiring['tail_ff']}f",
         f"cwo vout vss {wiring['vout_ff']}f"]
text = Path(args.netlist).read_text()
if text.count("\n.ENDS") != 1:
    sys.exit(".ENDS not found exactly once")
Path(args.out).write_text(text.replace("\n.ENDS", "\n" + "\n".join(lines) + "\n.ENDS"))
print(f"wrote {args.out}: x {ground_x} fF, {args.fringe_node}-vout {wiring['x_to_vout_ff']} fF, mir {wiring['mir_ff']} fF, "
      f"tail {wiring['tail_ff']} fF, vout {wiring['vout_ff']} fF")
