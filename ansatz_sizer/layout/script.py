"""Layout script"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from .. import BUILD, ROOT, pdk_file
from ..requirement import default_cell
from ..sizing import SizingError, load
from ..topology import MIM, PORTS
from .geometry import GENERATORS, LayoutError, coordinate
from .placement import VARIANTS, Placement
from .routing import Routing

DEFAULT_SIZING = ROOT / "designs" / default_cell() / "sizing.toml"
SCRIPT = "layout.tcl"
LOG = "layout.log"
FINISHED = "layout script finished"
MAGICRC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"

PORT_CLASS = {"vinp": "input", "vinn": "input", "vout": "output", "vcm": "output",
              "ibias": "inout", "vdd": "inout", "vss": "inout"}
PORT_USE = {"vdd": "power", "vss": "ground"}
MOST_ASPECT_RATIO = 2.0


def plan(sizing):
    """Place every device and route the block over that placement, in the first variant that routes
    at an aspect ratio of 2 or less, or else in the routed variant nearest that."""
    # Place the first variant outside the search, so that a sizing the floorplan refuses stops here
    placement = Placement(sizing, VARIANTS[0])
    routed, first_error = [], None
    for variant in VARIANTS:
        try:
            result = Routing(placement if variant == VARIANTS[0] else Placement(sizing, variant))
        except LayoutError as error:
            first_error = first_error or error
            continue
        if result.placement.aspect_ratio <= MOST_ASPECT_RATIO:
            return result
        routed.append(result)
    if routed:
        return min(routed, key=lambda result: result.placement.aspect_ratio)
    raise LayoutError(f"no placement variant routes; the first stopped with: {first_error}")


PROCEDURES = """\
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc begin_device {name} {
    load $name -silent
}

proc end_device {name x y} {
    load %s -silent
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}
"""


def outputs(cell):
    """The views Magic writes of a cell."""
    return (f"{cell}.mag", f"{cell}.gds", f"{cell}.lef")


def box(x0, y0, x1, y1):
    return " ".join(coordinate(value) for value in (x0, y0, x1, y1))


def script(sizing, routed=None):
    routed = routed or plan(sizing)
    cell_name, draft = sizing.cell, f"{sizing.cell}_draft"
    lines = [f"# {cell_name} layout, written by ansatz-sizer from {sizing.source.name}", "",
             "snap internal", PROCEDURES % draft, "proc build {} {"]

    # Devices from the kit's generators, one cell each
    for row, devices in routed.rows.items():
        for device in devices:
            generator = GENERATORS[device.model]
            cell = f"{cell_name}_{device.name.lower()}"
            lines += [f"    # {device.name}, {row} row",
                      f"    begin_device {cell}",
                      f"    {generator}_draw [dict merge [{generator}_defaults] {{{device.parameters()}}}]",
                      f"    end_device {cell} {coordinate(device.x)} {coordinate(device.y)}", ""]
    generator = GENERATORS[MIM]
    for cap in routed.capacitors.values():
        cell = f"{cell_name}_{cap.name.lower()}"
        lines += [f"    # {cap.name}, {cap.units} MIM units beside the second stage",
                  f"    begin_device {cell}",
                  f"    {generator}_draw [dict merge [{generator}_defaults] {{{cap.parameters()}}}]",
                  f"    end_device {cell} {coordinate(cap.x)} {coordinate(cap.y)}", ""]

    # Rails, wires and vias
    lines += [f"    load {draft} -silent", "    # paint rails and wires"]
    lines += [f"    rect {layer} {box(x0, y0, x1, y1)}" for layer, x0, y0, x1, y1 in routed.ring_paint]
    lines += [f"    rect mcon {box(*mcon)}" for mcon in routed.mcons]
    lines += [f"    rect {shape.layer} {box(shape.x0, shape.y0, shape.x1, shape.y1)}"
              for shape in routed.shapes]
    lines += ["    # cut vias"]
    lines += [f"    rect {kind} {box(x0, y0, x1, y1)}" for kind, x0, y0, x1, y1 in routed.vias]
    lines.append("")

    # Flatten, label the ports and write the views
    lines += [f"    # flatten into {cell_name} and label the ports",
              f"    flatten {cell_name}",
              f"    load {cell_name} -silent"]
    labels = {label[0]: label for label in routed.labels}
    for index, port in enumerate(PORTS, start=1):
        _, layer, x0, y0, x1, y1 = labels[port]
        corners = " ".join(f"{coordinate(value)}um" for value in (x0, y0, x1, y1))
        lines += [f"    box values {corners}",
                  f"    label {port} c {layer}",
                  f"    port make {index}",
                  f"    port class {PORT_CLASS[port]}"]
        if port in PORT_USE:
            lines.append(f"    port use {PORT_USE[port]}")
    lines += ["    select clear",
              f"    save {cell_name}",
              f"    gds write {cell_name}",
              f"    lef write {cell_name} -hide",
              "}", "",
              "if {[catch build message]} {",
              "    puts stderr \"layout script error: $message\"",
              "    exit 1",
              "}",
              f"puts stdout \"{FINISHED}\"",
              "quit -noprompt", ""]
    return "\n".join(lines)


def magic_command(script_name):
    try:
        rcfile = pdk_file(MAGICRC)
    except FileNotFoundError as error:
        raise LayoutError(f"Magic setup not found: {error}") from error
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script_name]


def run_magic(text, out_dir, cell):
    out_dir = Path(out_dir)
    views = outputs(cell)
    command = magic_command(SCRIPT)

    # Remove old views so that a view Magic did not write cannot pass for a new one
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in views:
        (out_dir / name).unlink(missing_ok=True)
    script_path = out_dir / SCRIPT
    script_path.write_text(text)

    print(f"running Magic on {script_path}")
    result = subprocess.run(command, cwd=out_dir, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log_path = out_dir / LOG
    log_path.write_text(result.stdout + "\n--- stderr ---\n" + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise LayoutError(f"Magic exited with {result.returncode}: {last} (log {log_path})")
    if FINISHED not in result.stdout:
        raise LayoutError(f"Magic stopped before the end of {SCRIPT} (log {log_path})")
    missing = [name for name in views
               if not (out_dir / name).is_file() or (out_dir / name).stat().st_size == 0]
    if missing:
        raise LayoutError(f"Magic wrote no {', '.join(missing)} (log {log_path})")
    return [out_dir / name for name in views]


def mark_generated(lef_path, sizing_path):
    """Name the generator in the LEF, which is committed as a hand-over view."""
    sizing_path = Path(sizing_path).resolve()
    source = sizing_path.relative_to(ROOT) if sizing_path.is_relative_to(ROOT) else sizing_path.name
    text = lef_path.read_text()
    lef_path.write_text(f"# Generated by ansatz-sizer layout (Magic lef write) from {source}\n{text}")


def build(sizing_path=DEFAULT_SIZING, out_dir=None):
    """Lay out the sizing's cell, by default into build/CELL."""
    sizing = load(sizing_path)
    out_dir = Path(out_dir or BUILD / sizing.cell)
    routed = plan(sizing)
    variant = routed.placement.variant
    print(f"placement variant {VARIANTS.index(variant) + 1} of {len(VARIANTS)}: one matched row up to "
          f"{variant.one_row_width:g} um, mirror gates {variant.mirror_gates}, "
          f"tail gate {variant.tail_gate}, second stage folded "
          f"{variant.sink_folds} more time(s), pin capacitors {variant.pin_capacitors}, reference moved "
          f"{variant.reference_drop:g} um down and {variant.reference_shift:g} um east; aspect ratio {routed.placement.aspect_ratio:.2f}")
    paths = run_magic(script(sizing, routed), out_dir, sizing.cell)
    mark_generated(out_dir / f"{sizing.cell}.lef", sizing_path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer layout")
    parser.add_argument("--sizing", default=DEFAULT_SIZING)
    parser.add_argument("--out", default=None, help="output folder (default: build/CELL, CELL from the sizing)")
    args = parser.parse_args(argv)
    try:
        paths = build(args.sizing, args.out)
    except (SizingError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0
