"""ansatz-sizer command line"""

import importlib
import sys

STEPS = {
    "netlist": ("ansatz_sizer.netlist", "write the schematic netlist and bias parameters"),
    "layout": ("ansatz_sizer.layout", "write and run the Magic layout script"),
    "run": ("ansatz_sizer.run", "every step from the committed sizing"),
}


def usage():
    lines = ["usage: ansatz-sizer STEP [options]", "", "steps:"]
    lines += [f"  {name:10s} {about}" for name, (_, about) in STEPS.items()]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0
    step = argv[0]
    if step not in STEPS:
        print(f"ansatz-sizer: unknown step '{step}'\n{usage()}", file=sys.stderr)
        return 2
    module = importlib.import_module(STEPS[step][0])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
