"""Mismatch of the level devices one by one"""

import sys

import numpy as np

from common import custom, each, finish, instances, names, say

SAMPLES = 30
PARTS = (("vgs_mln", "V"), ("vsg_mlp", "V"), ("i_mls", "uA"), ("i_mla", "uA"), ("i_m10", "uA"))


def copy(name, index, nodes):
    """Every finger of one block device, on nodes of this test."""
    return [f"x{name.lower()}_{finger[2]}_{index} {nodes} {finger[4]} {finger[5].replace('mult=1 m=1', '')}"
            for finger in instances(name)]


def body():
    lines = [".param MC_MM_SWITCH=1", "vdd vdd 0 {vdd}", "vhalf half 0 0.5"]
    for i in range(1, SAMPLES + 1):
        # Diodes at the level currents
        lines += copy("MLN", i, f"n{i} n{i} 0 0") + [f"in{i} vdd n{i} 0.625u"]
        lines += copy("MLP", i, f"0 0 p{i} p{i}") + [f"ip{i} vdd p{i} 0.625u"]

        # Nfet mirror M11 to MLS into 0.5 V
        lines += copy("M11", i, f"c{i} c{i} 0 0") + [f"ic{i} vdd c{i} 0.625u"]
        lines += copy("MLS", i, f"s{i} c{i} 0 0") + [f"vs{i} half s{i} 0"]

        # Pfet mirror M8 to MLA and M10 into 0.5 V
        lines += copy("M8", i, f"g{i} g{i} vdd vdd") + [f"ig{i} g{i} 0 2.5u"]
        lines += copy("MLA", i, f"a{i} g{i} vdd vdd") + [f"va{i} a{i} half 0"]
        lines += copy("M10", i, f"t{i} g{i} vdd vdd") + [f"vt{i} t{i} half 0"]
    lines += [".control", "op"]
    for i in range(1, SAMPLES + 1):
        lines += [f"let vgs_mln{i} = v(n{i})", f"let vsg_mlp{i} = v(p{i})",
                  f"let i_mls{i} = i(vs{i}) * 1e6", f"let i_mla{i} = i(va{i}) * 1e6", f"let i_m10{i} = i(vt{i}) * 1e6",
                  f"print vgs_mln{i} vsg_mlp{i} i_mls{i} i_mla{i} i_m10{i}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def report(name, f):
    parts = []
    for key, unit in PARTS:
        values = np.array([f[f"{key}{i}"] for i in range(1, SAMPLES + 1)])
        spread = values.std(ddof=1)
        parts.append(f"{key} mean {values.mean():.4f} sigma "
                     + (f"{spread * 1e3:.2f} mV" if unit == "V" else f"{spread / values.mean() * 100:.2f} %"))
    say(f"{name} " + " | ".join(parts))


# Usage: python level_parts.py CORNERS
if __name__ == "__main__":
    chosen = names(sys.argv[1])
    jobs = [(custom("level devices with mismatch", name, body()), f"level_parts_{name}", (f"vgs_mln{SAMPLES}", f"i_m10{SAMPLES}"))
            for name in chosen]
    for name, result in each(chosen, jobs):
        report(name, result.figures)
    finish()
