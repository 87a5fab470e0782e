"""Whole flow from the embedded default requirement"""

import argparse
import sys
import tomllib

from . import layout, lut, netlist, size, symbol
from .model import search as model
from .requirement import REQUIREMENT, RequirementError, outputs, read_cell


def layout_named(cell):
    """Whether the cell's sign-off configuration names a layout. A cell whose [library] layout is empty is
    judged on its schematic only, and its layout comes later."""
    config = size.signoff_files(cell)[1]
    try:
        library = tomllib.loads(config.read_text())["library"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise RequirementError(f"{size.shown(config)}: cannot read [library]: {error!r}") from error
    layout = library.get("layout")
    if not isinstance(layout, str):
        raise RequirementError(f"{size.shown(config)}: [library] layout must be a path or an empty string, "
                               f"not {layout!r}")
    return bool(layout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer run")
    parser.add_argument("--requirement", default=str(REQUIREMENT))
    parser.add_argument("--sizing", default=None, help="sizing file (default: the requirement's output folder)")
    parser.add_argument("--from-sizing", action="store_true",
                        help="skip the modulator study, the tables and the sizer, and build from the sizing file as it is")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs in parallel")
    args = parser.parse_args(argv)
    jobs = [] if args.jobs is None else ["-j", str(args.jobs)]

    # Check the whole requirement before any step writes
    try:
        if args.from_sizing:
            cell = read_cell(args.requirement)
        else:
            cell = size.check_requirement(args.requirement)[0].cell
        folder = outputs(args.requirement, cell)
        laid_out = layout_named(cell)
    except RequirementError as error:
        print(f"error: {error}", file=sys.stderr)
        print("ansatz-sizer run: the requirement was refused, nothing was run or written")
        return 2
    sizing = args.sizing or str(folder / size.SIZING.name)
    least = str(folder / model.LEAST.name)

    steps = [("netlist", netlist, ["--sizing", sizing]), ("symbol", symbol, ["--requirement", args.requirement])]
    if laid_out:
        steps.append(("layout", layout, ["--sizing", sizing]))
    if not args.from_sizing:
        steps = [("model", model, ["--requirement", args.requirement, "--out", least]), ("lut", lut, jobs),
                 ("size", size, ["--requirement", args.requirement, "--out", sizing, "--least", least] + jobs)] + steps
    for name, module, arguments in steps:
        print(f"== {name}", flush=True)
        status = module.main(arguments)
        if status:
            print(f"ansatz-sizer run: step {name} failed")
            return status
    if not laid_out:
        print(f"== layout: not run, because {size.shown(size.signoff_files(cell)[1])} names no layout for {cell} yet")
    return 0
