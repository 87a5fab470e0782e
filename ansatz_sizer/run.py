"""Whole flow from the embedded default requirement"""

import argparse

from . import layout, lut, netlist, size
from .model import search as model
from .prediction import REQUIREMENT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer run")
    parser.add_argument("--requirement", default=str(REQUIREMENT))
    parser.add_argument("--sizing", default=str(size.SIZING))
    parser.add_argument("--from-sizing", action="store_true",
                        help="skip the modulator study, the tables and the sizer, and build from the sizing file as it is")
    args = parser.parse_args(argv)

    steps = [("netlist", netlist, ["--sizing", args.sizing]), ("layout", layout, ["--sizing", args.sizing])]
    if not args.from_sizing:
        steps = [("model", model, ["--requirement", args.requirement]), ("lut", lut, []),
                 ("size", size, ["--requirement", args.requirement, "--out", args.sizing])] + steps
    for name, module, arguments in steps:
        print(f"== {name}", flush=True)
        status = module.main(arguments)
        if status:
            print(f"ansatz-sizer run: step {name} failed")
            return status
    return 0
