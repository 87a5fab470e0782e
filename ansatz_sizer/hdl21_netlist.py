"""Hdl21 schematic netlist"""

# Runs in .venv-hdl21 with PYTHONPATH at the repository root, so it imports only
# the pure-Python project modules (no numpy).

import io
import re
import sys
from importlib.metadata import version

import hdl21 as h
from sky130_hdl21 import Sky130MimParams, Sky130MosParams, primitives

from ansatz_sizer.netlist import finger_junctions, finger_name
from ansatz_sizer.sizing import SizingError, load
from ansatz_sizer.topology import INTERNAL_NETS, MIM, NFET, NFET_STANDARD, PFET, PORTS

KIT_MODULES = {
    NFET: primitives.NMOS_1p8V_LOW,
    NFET_STANDARD: primitives.NMOS_1p8V_STD,
    PFET: primitives.PMOS_1p8V_LOW,
    MIM: primitives.MIM_M3,
}

QUOTED_NUMBER = re.compile(r"=\s*'(-?[0-9]+(?:\.[0-9]+)?)'")
DRAIN_SOURCE_SQUARES = re.compile(r" (?:nrd|nrs)=0(?= )")


def kit_module(model):
    module = KIT_MODULES[model]
    if module.name != model:
        raise SystemExit(f"sky130-hdl21 maps {model} to {module.name}")
    return module


def build(sizing):
    cell = h.Module(name=sizing.cell)
    for name in PORTS:
        cell.add(h.Port(name=name))
    for name in INTERNAL_NETS:
        cell.add(h.Signal(name=name))

    # Add transistors in micrometres, one instance a finger as the layout is extracted
    for device in sizing.mosfets:
        junctions = finger_junctions(device.w_total, device.nf)
        params = Sky130MosParams(w=round(device.w_total / device.nf, 6), l=device.l, nf=1,
                                 ad=junctions["ad"], As=junctions["as"],
                                 pd=junctions["pd"], ps=junctions["ps"], nrd=0, nrs=0)
        terminals = dict(zip(("d", "g", "s", "b"), (cell.get(net) for net in device.nodes)))
        for index in range(1, device.nf + 1):
            cell.add(kit_module(device.model)(params)(**terminals), name=finger_name(device.name, index))

    # Add MIM units, top plate first
    for cap in sizing.capacitors:
        for unit in range(1, cap.units + 1):
            params = Sky130MimParams(w=cap.w, l=cap.l)
            plates = dict(zip(("p", "n"), (cell.get(net) for net in cap.nodes)))
            cell.add(kit_module(cap.model)(params)(**plates), name=f"{cap.name}{unit}")
    return cell


def spice(sizing):
    stream = io.StringIO()
    h.netlist(build(sizing), stream, fmt="spice")
    text = stream.getvalue()

    # Unquote plain numbers, which vlsirtools writes as expressions ('100')
    text = QUOTED_NUMBER.sub(r"=\1", text)

    # Drop nrd and nrs so that the model set supplies them, as it does for the plain
    # and the extracted netlist. Sky130MosParams always writes them, and the
    # kit's default differs between model sets (0 in libs.ref, 0.14/w in combined).
    text = DRAIN_SOURCE_SQUARES.sub("", text)

    # Replace the anonymous-package header with the usual title comment
    body = text[text.index(".SUBCKT"):]
    header = (f"* {sizing.cell}, written by ansatz-sizer (hdl21 path) from {sizing.source.name}\n"
              f"* hdl21 {version('hdl21')}, sky130-hdl21 {version('sky130-hdl21')}, "
              f"vlsirtools {version('vlsirtools')}\n")
    return header + body


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m ansatz_sizer.hdl21_netlist SIZING", file=sys.stderr)
        return 2
    try:
        sizing = load(argv[0])
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(spice(sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
