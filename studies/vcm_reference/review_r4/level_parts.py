"""Mismatch of the level devices one by one"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from common import *

SAMPLES = 30


def line(name, index, nodes):
    """One copy of a block device, its instance line taken from the netlist."""
    found = re.search(rf"^x{name}\n\+ [^\n]*\n\+ (\S+)\n\+ ([^\n]*)", NETLIST, re.M)
    return f"x{name.lower()}_{index} {nodes} {found[1]} {found[2].replace('mult=1 m=1', '')}"


def body():
    lines = [".param MC_MM_SWITCH=1", "vdd vdd 0 {vdd}", "vhalf half 0 0.5"]
    for i in range(1, SAMPLES + 1):
        # Diodes at the level currents
        lines += [line("MLN", i, f"n{i} n{i} 0 0"), f"in{i} vdd n{i} 0.625u",
                  line("MLP", i, f"0 0 p{i} p{i}"), f"ip{i} vdd p{i} 0.625u",
                  # Nfet mirror M11 to MLS into 0.5 V
                  line("M11", i, f"c{i} c{i} 0 0"), f"ic{i} vdd c{i} 0.625u",
                  line("MLS", i, f"s{i} c{i} 0 0"), f"vs{i} half s{i} 0",
                  # Pfet mirror M8 to MLA into 0.5 V
                  line("M8", i, f"g{i} g{i} vdd vdd"), f"ig{i} g{i} 0 2.5u",
                  line("MLA", i, f"a{i} g{i} vdd vdd"), f"va{i} a{i} half 0",
                  line("M10", i, f"t{i} g{i} vdd vdd"), f"vt{i} t{i} half 0"]
    lines += [".control", "op"]
    for i in range(1, SAMPLES + 1):
        lines += [f"let vgs_mln{i} = v(n{i})", f"let vsg_mlp{i} = v(p{i})",
                  f"let i_mls{i} = i(vs{i}) * 1e6", f"let i_mla{i} = i(va{i}) * 1e6", f"let i_m10{i} = i(vt{i}) * 1e6",
                  f"print vgs_mln{i} vsg_mlp{i} i_mls{i} i_mla{i} i_m10{i}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def one(name):
    return name, attempt(custom("level devices with mismatch", name, body()), f"level_parts_{name}", ("vgs_mln30", "i_m1030"))


if __name__ == "__main__":
    with ThreadPoolExecutor(3) as pool:
        for name, f in pool.map(one, names(sys.argv[1])):
            if not isinstance(f, dict):
                print(name, f, flush=True)
                continue
            take = lambda key: np.array([f[f"{key}{i}"] for i in range(1, SAMPLES + 1)])
            parts = []
            for key, unit in (("vgs_mln", "V"), ("vsg_mlp", "V"), ("i_mls", "uA"), ("i_mla", "uA"), ("i_m10", "uA")):
                values = take(key)
                spread = values.std(ddof=1)
                parts.append(f"{key} mean {values.mean():.4f} sigma " + (f"{spread*1e3:.2f} mV" if unit == "V" else f"{spread / values.mean() * 100:.2f} %"))
            print(name, " | ".join(parts), flush=True)
