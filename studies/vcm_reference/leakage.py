import sys

from common import *

LEAKY = PROPOSAL.replace(".ENDS", "ileak vf vss dc 0\n"
                         ".ENDS")
CURRENTS = (("none", 0.0), ("1p", 1e-12), ("10p", 1e-11), ("100p", 1e-10))


def body():
    lines = [BIAS, "vdd vdd 0 {vdd}", ".nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}", "ib ibias 0 {ibias}",
             "xdut vcm vout vout vcm ibias vdd 0 integrator_ota", "cl vout 0 {cload}", ".control"]
    for label, current in CURRENTS:
        lines += [f"alter i.xdut.ileak dc = {current}", "op",
                  f"let error_mv_{label} = (v(xdut.vf) - v(xdut.vraw)) * 1e3",
                  f"print error_mv_{label}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for corner in sys.argv[1].split(","):
        name = f"leakage_{corner}"
        text = deck("leakage onto vf of R1", corner, body(), LEAKY)
        save(text, name)
        try:
            print(corner, run(text, name, ("error_mv_none",)).figures, flush=True)
        except Exception as error:
            print(corner, "ERROR", str(error)[:800], flush=True)
