"""ansatz-sizer command line"""

import importlib
import sys

STEPS = {
    "model": ("ansatz_sizer.model.search", "find the least op-amp gain, slew rate and GBW for the modulator"),
    "xspice": ("ansatz_sizer.model.xspice", "run the XSPICE loop against the model, and the vcm source resistance study"),
    "lut": ("ansatz_sizer.lut", "sweep the gm/ID lookup tables, one ngspice run a corner"),
    "size": ("ansatz_sizer.size", "choose the sizing from the tables and write its prediction report"),
    "verify": ("ansatz_sizer.verify", "run every bench on the schematic at every corner, feed misses back"),
    "offset-factor": ("ansatz_sizer.offset_factor", "measure the offset sigma on the schematic against the prediction, a process"),
    "check-prediction": ("ansatz_sizer.verify:check_main", "compare predicted gm, gds and GBW with ngspice at typical"),
    "check-modulator": ("ansatz_sizer.model.bench:check_main",
                        "compare sign-off's modulator SQNDR at typical with the model on its ac and slew figures"),
    "model-source": ("ansatz_sizer.behavioural:source_main",
                     "write a cell's Verilog-A model from the default cell's, with the module renamed"),
    "model-cards": ("ansatz_sizer.behavioural:cards_main",
                    "compile the Verilog-A model and write its cards from the sign-off run"),
    "check-model": ("ansatz_sizer.behavioural:check_main",
                    "run the benches on the Verilog-A model at typical against the extracted block's figures"),
    "netlist": ("ansatz_sizer.netlist", "write the schematic netlist and bias parameters"),
    "layout": ("ansatz_sizer.layout", "write and run the Magic layout script"),
    "symbol": ("ansatz_sizer.symbol", "write the xschem symbol from the block's port list"),
    "datasheet": ("ansatz_sizer.datasheet", "write the block's datasheet and its plots from the sign-off run"),
    "wiring": ("ansatz_sizer.wiring", "measure the wiring capacitance of the amplifier's nodes in the extracted netlist"),
    "check-guard-ring": ("ansatz_sizer.guard_ring", "check the first stage's guard rings and their supplies in the GDS"),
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
    module_name, _, function = STEPS[step][0].partition(":")
    module = importlib.import_module(module_name)
    return getattr(module, function or "main")(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
