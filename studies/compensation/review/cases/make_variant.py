#!/usr/bin/env python3
"""Nulling branch variant"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ansatz_sizer.netlist import finger_junctions, micrometres  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def fingers(name, nodes, model, w, l, nf):
    junctions = " ".join(f"{key}={micrometres(value)}" for key, value in finger_junctions(w * nf, nf).items())
    return [f"x{name}_{index}\n+ {' '.join(nodes)} \n+ {model}\n+ w={micrometres(w)} l={micrometres(l)} nf=1 "
            f"{junctions} sa=0 sb=0 sd=0 mult=1 m=1 \n" for index in range(1, nf + 1)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plain")
    parser.add_argument("out")
    parser.add_argument("--mz", type=int, required=True, help="MZ fingers")
    parser.add_argument("--mz-l", type=float, default=0.5)
    parser.add_argument("--mza", type=int, default=2)
    args = parser.parse_args()

    text = Path(args.plain).read_text()

    # move the Miller capacitor's top plate onto cz
    old = "xCC1\n+ x vout \n"
    if text.count(old) != 1:
        sys.exit("CC instance not found exactly once")
    text = text.replace(old, "xCC1\n+ cz vout \n")

    # add the nulling branch ahead of the end of the subcircuit
    branch = ["\n* nulling branch of the proposal\n"]
    branch += fingers("MZ", ("cz", "zg", "x", "vss"), NFET, 1, args.mz_l, args.mz)
    branch += fingers("MZA", ("zg", "ibias", "vdd", "vdd"), PFET, 2, 2, args.mza)
    branch += fingers("MZG", ("zg", "zg", "zr", "vss"), NFET, 1, 1, 1)
    branch += fingers("MZR", ("zr", "zr", "vss", "vss"), NFET, 1, 0.5, 1)
    end = "\n.ENDS"
    if text.count(end) != 1:
        sys.exit(".ENDS not found exactly once")
    text = text.replace(end, "\n" + "\n".join(branch) + end)
    Path(args.out).write_text(text)
    print(f"wrote {args.out} with MZ of {args.mz} fingers")


if __name__ == "__main__":
    main()
