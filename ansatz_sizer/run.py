"""Whole flow from the committed sizing"""

import argparse

from . import layout, netlist

STEPS = (("netlist", netlist), ("layout", layout))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer run")
    parser.add_argument("--sizing", default=str(netlist.DEFAULT_SIZING))
    args = parser.parse_args(argv)

    for name, module in STEPS:
        print(f"== {name}", flush=True)
        status = module.main(["--sizing", args.sizing])
        if status:
            print(f"ansatz-sizer run: step {name} failed")
            return status
    return 0
