"""Wiring capacitance of the amplifier's nodes in an extracted netlist"""

import argparse
import sys
from collections import Counter
from pathlib import Path

from . import BUILD
from .requirement import default_cell

EXTRACTED = BUILD / "extracted" / f"{default_cell()}.spice"

# Allowance keys of the requirement, each as (node, node it is counted against or None for all others)
ALLOWANCE = {
    "x_ff": ("x", "-vout"),
    "x_to_vout_ff": ("x", "vout"),
    "mir_ff": ("mir", None),
    "tail_ff": ("tail", None),
    "vout_ff": ("vout", "-x"),
    "bda_ff": ("bda", None),
}


class WiringError(Exception):
    pass


def net_of(node):
    """Net of an extracted node. Magic names the pieces of a net NET__POSITION."""
    return node.split("__", 1)[0]


def couplings(path):
    """Capacitance between every pair of nets, in F, from the C lines of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: extracted netlist not found")
    found = Counter()
    nets = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        if fields[0][0] in "xXrR":
            # Nodes run up to the model name, which is the last field before the parameters
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
            nets.update(net_of(node) for node in nodes)
            continue
        if fields[0][0] not in "cC":
            raise WiringError(f"{path}:{number}: unexpected line {line.strip()!r}")
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: a capacitor needs two nodes and a value: {line.strip()!r}")
        try:
            value = float(fields[3])
        except ValueError as error:
            raise WiringError(f"{path}:{number}: value {fields[3]!r} is not a plain number") from error
        if value < 0:
            raise WiringError(f"{path}:{number}: negative capacitance {value}")
        first, second = net_of(fields[1]), net_of(fields[2])
        nets.update((first, second))
        if first != second:
            found[tuple(sorted((first, second)))] += value
    if not found:
        raise WiringError(f"{path}: no capacitor between two nets")
    return found, nets


def allowance(path=EXTRACTED):
    """The requirement's wiring keys in fF, measured from an extracted netlist."""
    found, nets = couplings(path)
    missing = sorted({node for node, _ in ALLOWANCE.values()} - nets)
    if missing:
        raise WiringError(f"{path}: no net {', '.join(missing)}")
    values = {}
    for key, (node, against) in ALLOWANCE.items():
        total = 0.0
        for pair, value in found.items():
            if node not in pair:
                continue
            other = pair[1] if pair[0] == node else pair[0]
            if against is None or (against.startswith("-") and other != against[1:]) or other == against:
                total += value
        values[key] = total * 1e15
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer wiring")
    parser.add_argument("netlist", nargs="?", default=EXTRACTED)
    args = parser.parse_args(argv)
    try:
        values = allowance(args.netlist)
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"# Wiring of {args.netlist}, in fF")
    print("[wiring]")
    for key, value in values.items():
        print(f"{key} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
