"""xschem symbol"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import BUILD, ROOT
from .requirement import REQUIREMENT, RequirementError, default_cell, read_cell
from .spice import TYPICAL, SpiceError, fresh_folder, header, run_many
from .topology import PORTS
from .verify import bench_deck

OUT = BUILD / default_cell() / f"{default_cell()}.sym"
COMMITTED = ROOT / "designs" / default_cell() / f"{default_cell()}.sym"
FILE_VERSION = "xschem version=3.4.7 file_version=1.2"
LOOP_BENCH = ROOT / "benches" / "loop.sp"
LIBRARY_VARIABLE = "INTEGRATOR_OTA_SYMBOLS"
INSTANCE = "xdut"
TOLERANCE = 0.02
PHASE_TOLERANCE = 2.0
DIRECTIONS = ("in", "out", "inout")

# Direction and stub end of every pin, on xschem's grid of 10
PINS = {
    "vinp": ("in", -100, -40),
    "vinn": ("in", -100, -20),
    "vout": ("out", 100, -20),
    "vcm": ("out", 100, 20),
    "ibias": ("in", -100, 40),
    "vdd": ("inout", 0, -100),
    "vss": ("inout", 0, 100),
}
BODY = 80
PIN_HALF = 2.5

# Loop gain crossing of the Middlebrook loop, added to the loop bench's control block
CROSSING = ("meas ac ugf_hz when loop_mag=1 fall=1", "let ugf_mhz = ugf_hz / 1e6", "print ugf_mhz")

PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$")
XSCHEM_TROUBLE = re.compile(r"\berror\b|not found|unable to open|IS MISSING|can't read|undriven|open net",
                            re.IGNORECASE)
ATTRIBUTE = re.compile(r"(\w+)=(\"(?:[^\"\\]|\\.)*\"|\S+)")


class SymbolError(Exception):
    pass


def coordinate(value):
    return f"{value:g}"


def pin_lines(name, direction, x, y):
    if direction not in DIRECTIONS:
        raise SymbolError(f"pin {name}: direction '{direction}' is not one of {', '.join(DIRECTIONS)}")
    if abs(x) == BODY + 20 and abs(y) < BODY:
        stub = (x, y, math.copysign(BODY, x), y)
    elif abs(y) == BODY + 20 and abs(x) < BODY:
        stub = (x, y, x, math.copysign(BODY, y))
    else:
        raise SymbolError(f"pin {name}: ({x}, {y}) is not 20 outside an edge of the body")
    box = (x - PIN_HALF, y - PIN_HALF, x + PIN_HALF, y + PIN_HALF)
    line = "L 4 " + " ".join(coordinate(value) for value in stub) + " {}"
    pin = "B 5 " + " ".join(coordinate(value) for value in box) + f" {{name={name} dir={direction}}}"

    # Put the label inside the body, right-aligned on the east edge and centred on the others
    if x < 0:
        label = f"T {{{name}}} {coordinate(-BODY + 5)} {coordinate(y - 6.25)} 0 0 0.2 0.2 {{}}"
    elif x > 0:
        label = f"T {{{name}}} {coordinate(BODY - 5)} {coordinate(y - 6.25)} 0 1 0.2 0.2 {{}}"
    else:
        top = -BODY + 5 if y < 0 else BODY - 17.5
        label = f"T {{{name}}} {coordinate(x)} {coordinate(top)} 0 0 0.2 0.2 {{hcenter=true}}"
    return line, pin, label


def text(cell=None):
    """The symbol file of a cell, its pins in the subcircuit's port order."""
    cell = cell or default_cell()
    missing = [port for port in PORTS if port not in PINS]
    extra = [name for name in PINS if name not in PORTS]
    if missing or extra:
        raise SymbolError(f"pin table and PORTS disagree: missing {missing or 'none'}, extra {extra or 'none'}")
    places = [PINS[port][1:] for port in PORTS]
    if len(set(places)) != len(places):
        raise SymbolError("two pins share a place")

    lines = [f"v {{{FILE_VERSION}",
             f"* {cell} symbol, written by ansatz-sizer symbol from PORTS in ansatz_sizer/topology.py.",
             "* Generated file: change the generator (ansatz_sizer/symbol.py), not this file.",
             "}",
             "G {}",
             "K {type=primitive",
             "format=\"@name @pinlist @symname\"",
             "template=\"name=x1\"",
             "}",
             "V {}", "S {}", "E {}"]
    corners = [(-BODY, -BODY), (BODY, -BODY), (BODY, BODY), (-BODY, BODY), (-BODY, -BODY)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")
    stubs, pins, labels = zip(*(pin_lines(port, *PINS[port]) for port in PORTS))
    lines += [*stubs, *pins, *labels]
    lines += ["T {@symname} 0 -12.5 0 0 0.3 0.3 {hcenter=true}",
              f"T {{@name}} {BODY + 5} {-BODY - 20} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def write(out=OUT, cell=None):
    """Write the symbol under build/ and move it into place."""
    out = Path(out)
    body = text(cell)
    staging = BUILD / "symbol"
    staging.mkdir(parents=True, exist_ok=True)
    staged = staging / f"{out.name}.{os.getpid()}"
    staged.write_text(body)
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(staged, out)
    return out


def symbol_pins(path):
    """Pin names and directions of a symbol file, in netlist order."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SymbolError(f"cannot read symbol {path}: {error}") from error
    if not lines or not lines[0].startswith("v {xschem version="):
        raise SymbolError(f"{path}: not an xschem file (no version line)")
    pins = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("B 5 "):
            continue
        found = PIN_BOX.match(line)
        if not found:
            raise SymbolError(f"{path}:{number}: pin box not understood: {line}")
        attributes = dict(ATTRIBUTE.findall(found[5]))
        if "name" not in attributes or "dir" not in attributes:
            raise SymbolError(f"{path}:{number}: pin box without name or dir: {line}")
        pins.append((attributes["name"], attributes["dir"]))
    if not pins:
        raise SymbolError(f"{path}: no pins")
    return pins


def netlist_schematic(symbol, testbench, rcfile, folder, log=print, cell=None):
    """Netlist the testbench with xschem in batch mode, the symbol's folder on the library path."""
    symbols = Path(folder) / "symbols"
    symbols.mkdir(parents=True)
    shutil.copyfile(symbol, symbols / f"{cell or default_cell()}.sym")
    home = Path(folder) / "home"
    home.mkdir()
    name = f"{Path(testbench).stem}.spice"
    command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--no_x", "--rcfile", str(Path(rcfile).resolve()),
               "-o", str(Path(folder).resolve()), "-N", name, str(Path(testbench).resolve())]
    environment = dict(os.environ, HOME=str(home.resolve()), **{LIBRARY_VARIABLE: str(symbols.resolve())})
    log(f"netlisting {testbench} with xschem, symbol {symbol}")
    try:
        completed = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise SymbolError(f"xschem could not be started: {error}") from error
    console = completed.stdout
    (Path(folder) / "xschem.log").write_text(console)

    # xschem exits with 0 when a symbol is missing, so the console is read as well
    trouble = [line.strip() for line in console.splitlines() if XSCHEM_TROUBLE.search(line)]
    if completed.returncode != 0:
        trouble.insert(0, f"xschem exited with status {completed.returncode}")
    netlist = Path(folder) / name
    if not netlist.is_file():
        trouble.append("xschem wrote no netlist")
    if trouble:
        raise SymbolError(f"xschem failed on {testbench} (log {folder}/xschem.log):\n  " + "\n  ".join(trouble))
    return netlist


def instance_nets(netlist, instance=INSTANCE):
    """Nets and subcircuit name of one X line of an xschem netlist."""
    lines = [line.split() for line in Path(netlist).read_text().splitlines()
             if line.split() and line.split()[0].lower() == instance.lower()]
    if len(lines) != 1:
        raise SymbolError(f"{netlist}: {len(lines)} lines for instance {instance}, expected one")
    tokens = lines[0]
    return tokens[1:-1], tokens[-1]


def check_instance(netlist, log=print, cell=None):
    """The testbench names every net after the pin it meets, so the X line must list PORTS in order."""
    expected = cell or default_cell()
    nets, cell = instance_nets(netlist)
    line = " ".join([INSTANCE, *nets, cell])
    log(f"instance line: {line}")
    problems = []
    if cell != expected:
        problems.append(f"instance of '{cell}', not {expected}")
    if tuple(nets) != PORTS:
        problems.append(f"nets {' '.join(nets)} against the ports {' '.join(PORTS)}")
    return problems


def testbench_deck(netlist, built, corner=TYPICAL, cell=None):
    cell = cell or default_cell()
    body = Path(netlist).read_text()
    title = f"* {cell} symbol testbench {Path(netlist).stem}, {corner.name}"
    return "\n".join([title, header(corner).rstrip("\n"), f".include {Path(built) / f'{cell}.spice'}",
                      f".include {Path(built) / 'bias.spice'}", body])


def loop_deck(built, corner=TYPICAL, cell=None):
    return bench_deck(LOOP_BENCH, corner, built, CROSSING, cell)


def check(symbol, testbench, rcfile, built=None, corner=TYPICAL, log=print, cell=None):
    """Netlist the testbench with the symbol; its loop crossing and phase margin must match the loop bench's.

    Returns whether it passed, the problems and the figures (testbench, loop bench) by name. A check
    that cannot run raises SymbolError.
    """
    cell = cell or default_cell()
    built = built or BUILD / cell
    for path, what in ((symbol, "symbol"), (testbench, "testbench"), (rcfile, "xschemrc"),
                       (Path(built) / f"{cell}.spice", "block netlist"), (Path(built) / "bias.spice", "bias file")):
        if not Path(path).is_file():
            raise SymbolError(f"{what} {path} does not exist")
    if shutil.which("xschem") is None:
        raise SymbolError("xschem is not on PATH")

    # Check the pins before anything runs
    pins = symbol_pins(symbol)
    log(f"symbol pins: {' '.join(f'{name}({direction})' for name, direction in pins)}")
    problems = []
    if tuple(name for name, _ in pins) != PORTS:
        problems.append(f"symbol pins {' '.join(name for name, _ in pins)} against the ports {' '.join(PORTS)}")
    problems += [f"pin {name} is {direction}, not {PINS[name][0]}" for name, direction in pins
                 if name in PINS and direction != PINS[name][0]]

    # Netlist the testbench and read the instance line
    try:
        folder = fresh_folder(f"symbol_{corner.name}")
    except SpiceError as error:
        raise SymbolError(str(error)) from error
    netlist = netlist_schematic(symbol, testbench, rcfile, folder, log, cell)
    problems += check_instance(netlist, log, cell)

    # Run the testbench and the loop bench side by side
    figures = ["ugf_mhz", "pm_deg"]
    jobs = [(testbench_deck(netlist, built, corner, cell), f"symbol_testbench_{corner.name}", figures),
            (loop_deck(built, corner, cell), f"symbol_loop_{corner.name}", figures)]
    try:
        testbench_run, loop_run = run_many(jobs, parallel=2)
    except SpiceError as error:
        problems.append(f"ngspice: {error}")
        log(f"symbol check failed at {corner.name}:\n  " + "\n  ".join(problems))
        return False, problems, {}

    measured = {name: (testbench_run.figures[name], loop_run.figures[name]) for name in figures}
    problems += compare(measured, corner.name, log)
    if problems:
        log(f"symbol check failed at {corner.name}:\n  " + "\n  ".join(problems))
        return False, problems, measured
    log(f"symbol check passed at {corner.name}")
    return True, [], measured


def compare(measured, corner_name=TYPICAL.name, log=print):
    """Problems of the testbench's crossing and phase margin against the loop bench's."""
    (ugf, loop_ugf), (margin, loop_margin) = measured["ugf_mhz"], measured["pm_deg"]
    error = ugf / loop_ugf - 1 if loop_ugf > 0 else math.nan
    log(f"unity-gain frequency at {corner_name}: {ugf:.4f} MHz from the xschem netlist, "
        f"{loop_ugf:.4f} MHz from the loop bench ({100 * error:+.2f}%)")
    log(f"phase margin at {corner_name}: {margin:.2f} deg from the xschem netlist, "
        f"{loop_margin:.2f} deg from the loop bench ({margin - loop_margin:+.2f} deg)")

    # Compare the phase as well, because the inputs swapped keep the crossing and turn the phase
    problems = []
    if not abs(error) <= TOLERANCE:
        problems.append(f"unity-gain frequency off by {100 * error:+.2f}%, more than {100 * TOLERANCE:.0f}%")
    if not abs(margin - loop_margin) <= PHASE_TOLERANCE:
        problems.append(f"phase margin off by {margin - loop_margin:+.2f} deg, more than {PHASE_TOLERANCE:g} deg")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer symbol")
    parser.add_argument("--requirement", default=REQUIREMENT, help="requirement whose [block] cell is drawn")
    parser.add_argument("--out", default=None, help="symbol file (default: build/CELL/CELL.sym)")
    args = parser.parse_args(argv)
    try:
        cell = read_cell(args.requirement)
        out = write(args.out or BUILD / cell / f"{cell}.sym", cell)
    except (SymbolError, RequirementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"error: nothing written to {args.out or 'build/'}", file=sys.stderr)
        return 2
    print(f"wrote {out}")
    return 0
