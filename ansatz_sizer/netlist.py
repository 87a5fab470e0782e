"""Schematic netlist"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import BUILD, ROOT
from .requirement import default_cell
from .sizing import SizingError, load
from .topology import PORTS

DEFAULT_SIZING = ROOT / "designs" / default_cell() / "sizing.toml"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
PATHS = ("auto", "hdl21", "plain")
# Outputs beside the netlist, which is named after the sizing's cell
OUTPUTS = ("bias.spice", "netlist_report.txt")

# Every source/drain strip of Magic's sky130 MOS generator is 0.29 um long (a 0.17 um
# contact, 0.06 um to the gate, 0.06 um to the next gate or the diffusion edge), for
# fingers wider than 0.29 um, where the generator draws no dogbone.
DIFFUSION_LENGTH = 0.29

# Parameters Hdl21 writes beyond the plain path, at the kit subcircuit's own defaults
KIT_DEFAULTS = {"sa": 0.0, "sb": 0.0, "sd": 0.0, "mult": 1.0, "m": 1.0, "mf": 1.0}

PLAIN_NUMBER = re.compile(r"^[0-9]+(\.[0-9]+)?$")


class NetlistError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return text


def micrometres(value):
    text = f"{round(value, 6):.6f}".rstrip("0").rstrip(".")
    return text


def diffusion(w_total, nf):
    # Split strips as the kit's schematic symbols do: the drain takes ceil(nf/2), the
    # source the rest. Magic's generator labels the outer strips drain for even nf, so
    # the layout must wire the drain net to the inner strips to match.
    # Perimeters include the gate edge because the models set permod = 1.
    finger = w_total / nf
    drains = (nf + 1) // 2
    sources = nf // 2 + 1
    return {
        "ad": round(drains * finger * DIFFUSION_LENGTH, 6),
        "as": round(sources * finger * DIFFUSION_LENGTH, 6),
        "pd": round(2 * drains * (finger + DIFFUSION_LENGTH), 6),
        "ps": round(2 * sources * (finger + DIFFUSION_LENGTH), 6),
    }


def finger_name(name, index):
    """Instance name of finger index (from 1) of a device."""
    return f"{name}_{index}"


def finger_junctions(w_total, nf):
    """Each finger's share of the device's diffusion areas and perimeters."""
    return {key: round(value / nf, 6) for key, value in diffusion(w_total, nf).items()}


def mosfet_line(name, nodes, model, l, w_total, nf):
    """One instance a finger, as Magic extracts the layout, each with its share of the diffusion.
    The kit's corner models shift vth0 with 1/W of the width they are given, so one instance with
    nf fingers would see the total width and simulate another device than the one drawn."""
    junctions = " ".join(f"{key}={micrometres(value)}" for key, value in finger_junctions(w_total, nf).items())
    finger = micrometres(w_total / nf)
    return "\n".join(f"X{finger_name(name, index)} {' '.join(nodes)} {model} L={micrometres(l)} W={finger} nf=1 "
                     + junctions for index in range(1, nf + 1))


def capacitor_line(name, nodes, model, w, l):
    return f"X{name} {' '.join(nodes)} {model} W={micrometres(w)} L={micrometres(l)}"


def plain_spice(sizing):
    lines = [f"* {sizing.cell}, written by ansatz-sizer (plain path) from {sizing.source.name}",
             f".subckt {sizing.cell} {' '.join(PORTS)}"]
    for device in sizing.mosfets:
        lines.append(mosfet_line(device.name, device.nodes, device.model, device.l, device.w_total, device.nf))
    for cap in sizing.capacitors:
        for unit in range(1, cap.units + 1):
            lines.append(capacitor_line(f"{cap.name}{unit}", cap.nodes, cap.model, cap.w, cap.l))
    lines.append(f".ends {sizing.cell}")
    return "\n".join(lines) + "\n"


def bias_params(sizing):
    if sizing.clock_mhz is None:
        raise NetlistError(f"{sizing.source}: [block] has no clock_mhz, which the vcm_load bench needs; size it again")
    return f"* bias for the {sizing.cell} benches\n.param ibias = {number(sizing.ibias_ua * 1e-6)}\n" \
           f".param cload = {number(sizing.cload_pf * 1e-12)}\n.param tclock = {1e-6 / sizing.clock_mhz:.9g}\n"


def read_subckt(text):
    """Cell name, ports and instances of a one-subcircuit SPICE netlist."""
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise NetlistError(f"continuation line before any statement: {line!r}")
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    cell, ports, devices, ended = None, None, {}, False
    for statement in statements:
        tokens = statement.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise NetlistError("more than one .subckt")
            if any("=" in token for token in tokens[2:]):
                raise NetlistError(f"subcircuit parameters are not expected: {statement!r}")
            cell, ports = tokens[1], tuple(tokens[2:])
        elif head == ".ends":
            if cell is None or ended:
                raise NetlistError(f"unmatched .ends: {statement!r}")
            ended = True
        elif head.startswith("x") and cell is not None and not ended:
            split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
            positional, assignments = tokens[1:split], tokens[split:]
            if len(positional) < 2 or any("=" not in token for token in assignments):
                raise NetlistError(f"cannot read instance: {statement!r}")
            params = {}
            for token in assignments:
                key, _, value = token.partition("=")
                if not key or not value or key.lower() in params:
                    raise NetlistError(f"cannot read parameter {token!r} of {tokens[0]}")
                params[key.lower()] = value
            name = tokens[0].lower()
            if name in devices:
                raise NetlistError(f"instance {tokens[0]} appears twice")
            devices[name] = (positional[-1], tuple(positional[:-1]), params)
        else:
            raise NetlistError(f"unexpected statement: {statement!r}")
    if cell is None or not ended:
        raise NetlistError("no complete .subckt ... .ends")
    return cell, ports, devices


def differences(expected_text, actual_text):
    """Ways in which a second netlist departs from the plain one, as readable lines."""
    expected_cell, expected_ports, expected = read_subckt(expected_text)
    try:
        cell, ports, actual = read_subckt(actual_text)
    except NetlistError as error:
        return [str(error)]
    found = []
    if cell != expected_cell:
        found.append(f"subcircuit {cell!r}, expected {expected_cell!r}")
    if ports != expected_ports:
        found.append(f"ports {' '.join(ports)}, expected {' '.join(expected_ports)}")
    for name in sorted(set(expected) - set(actual)):
        found.append(f"instance {name} missing")
    for name in sorted(set(actual) - set(expected)):
        found.append(f"instance {name} not in the sizing")
    for name in sorted(set(expected) & set(actual)):
        model, nodes, params = actual[name]
        expected_model, expected_nodes, expected_params = expected[name]
        if model != expected_model:
            found.append(f"{name}: model {model}, expected {expected_model}")
        if nodes != expected_nodes:
            found.append(f"{name}: nodes {' '.join(nodes)}, expected {' '.join(expected_nodes)}")
        for key, value in params.items():
            if not PLAIN_NUMBER.match(value):
                found.append(f"{name}: {key}={value} is not a plain number")
                continue
            target = expected_params.get(key)
            reference = float(target) if target is not None else KIT_DEFAULTS.get(key)
            if reference is None:
                found.append(f"{name}: unexpected parameter {key}={value}")
            elif abs(float(value) - reference) > 1e-9 * max(1.0, abs(reference)):
                found.append(f"{name}: {key}={value}, expected {micrometres(reference)}")
        for key in sorted(set(expected_params) - set(params)):
            found.append(f"{name}: parameter {key} missing")
    return found


def hdl21_python():
    return Path(os.environ.get("ANSATZ_HDL21_PYTHON") or HDL21_PYTHON)


def hdl21_spice(sizing, python):
    """Netlist written by Hdl21 in its own environment, checked against the plain text."""
    python = Path(python)
    if not python.is_file():
        raise NetlistError(f"no Hdl21 environment: {python} not found")
    command = [str(python), "-m", "ansatz_sizer.hdl21_netlist", str(Path(sizing.source).resolve())]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise NetlistError(f"cannot start {python}: {error}") from error
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines() or ["(no message)"]
        raise NetlistError(f"Hdl21 step exited with status {result.returncode}: {lines[-1]}")
    found = differences(plain_spice(sizing), result.stdout)
    if found:
        shown = "; ".join(found[:5]) + (f"; and {len(found) - 5} more" if len(found) > 5 else "")
        raise NetlistError(f"Hdl21 output does not match the sizing: {shown}")
    return result.stdout


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def clear(folder):
    """Remove what this step wrote into a folder. The netlist is named after its cell, which a sizing that
    cannot be read does not give, so it is known by its title line."""
    folder = Path(folder)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    for path in folder.glob("*.spice"):
        with path.open(errors="replace") as stream:
            title = stream.readline()
        if title.startswith(f"* {path.stem}, written by ansatz-sizer "):
            path.unlink()


def generate(sizing_path=DEFAULT_SIZING, out_dir=None, path="auto", python=None):
    """Write the netlist, bias parameters and report, by default into build/CELL; return the netlist, the
    path that ran, any fallback."""
    if path not in PATHS:
        raise NetlistError(f"unknown netlist path {path!r}; use one of {', '.join(PATHS)}")

    # Drop outputs of an earlier run so that a failed run leaves none behind
    if out_dir:
        clear(out_dir)
    sizing = load(sizing_path)
    out_dir = Path(out_dir or BUILD / sizing.cell)
    clear(out_dir)
    bias = bias_params(sizing)
    python = Path(python) if python else hdl21_python()
    report = [f"sizing: {relative(sizing.source)}"]

    # Try Hdl21 unless the plain path is asked for
    text, fallback = None, None
    if path != "plain":
        try:
            text = hdl21_spice(sizing, python)
        except NetlistError as error:
            if path == "hdl21":
                raise
            fallback = str(error)
    ran = "plain" if text is None else "hdl21"
    report.append(f"requested: --path {path}")
    if ran == "hdl21":
        report.append(f"hdl21 python: {python}")
    else:
        text = plain_spice(sizing)
    if fallback:
        report.append(f"fallback: {fallback}")

    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{sizing.cell}.spice"
    netlist.write_text(text)
    (out_dir / "bias.spice").write_text(bias)
    (out_dir / "netlist_report.txt").write_text("\n".join([f"path: {ran}"] + report) + "\n")
    return netlist, ran, fallback


def write(sizing_path=DEFAULT_SIZING, out_dir=None, path="auto", python=None):
    return generate(sizing_path, out_dir, path, python)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer netlist")
    parser.add_argument("--sizing", default=DEFAULT_SIZING)
    parser.add_argument("--out", default=None, help="output folder (default: build/CELL, CELL from the sizing)")
    parser.add_argument("--path", choices=PATHS, default="auto",
                        help="hdl21 fails when Hdl21 cannot run, auto falls back to plain")
    parser.add_argument("--hdl21-python", default=None,
                        help="Python of the Hdl21 environment (default: $ANSATZ_HDL21_PYTHON or .venv-hdl21)")
    args = parser.parse_args(argv)
    try:
        netlist, ran, fallback = generate(args.sizing, args.out, args.path, args.hdl21_python)
    except (SizingError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"error: nothing written to {args.out or 'build/'}", file=sys.stderr)
        return 2
    print(f"netlist path: {ran}")
    if fallback:
        print(f"fallback from hdl21: {fallback}")
    print(f"wrote {netlist}")
    return 0
