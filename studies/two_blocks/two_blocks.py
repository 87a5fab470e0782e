"""Modulator on both blocks' extracted figures"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ansatz_sizer.model.loop import ModelError  # noqa: E402
from ansatz_sizer.model.search import (REQUIREMENTS, amplitude_text, figures_text, lab_amplifier,  # noqa: E402
                                       least_over_set, load_study, sky130_figures, tone_text)

BLOCKS = {"first": "integrator_ota", "second": "relaxed_ota"}
# Sign-off rows of the op-amp figures the model takes, each a least figure
ROWS = {"gain": "dB", "unity_gain_bandwidth": "MHz", "slew_rise": "V/us", "slew_fall": "V/us"}
# Netlist column of values.csv for a figure judged on the RC-extracted layout
EXTRACTED = "layout"
# The report prints the same worst figure as values.csv, to the digits of its own float
AGREEMENT = 1e-9


class StudyError(Exception):
    pass


def say(text=""):
    print(text, flush=True)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_report(folder, cell):
    path = Path(folder) / "report.json"
    try:
        text = path.read_bytes()
        report = json.loads(text)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read the sign-off report {path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise StudyError(f"{path} holds no figures table")
    if report.get("name") != cell:
        raise StudyError(f"{path} is the report of {report.get('name')!r}, not of {cell}")
    return report, hashlib.sha256(text).hexdigest()


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as table:
            reader = csv.DictReader(table)
            entries = list(reader)
            columns = reader.fieldnames or []
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise StudyError(f"cannot read the sign-off table {path}: {error}") from error
    missing = [name for name in ("row", "where", "value", "netlist") if name not in columns]
    if missing:
        raise StudyError(f"{path} has no {', '.join(missing)} column")
    return path, entries


def worst_figures(folder, cell):
    """Least value of each row of ROWS over the corners of one sign-off run, with every corner that gives it."""
    report, digest = read_report(folder, cell)
    path, entries = read_values(folder)
    found = {row: [] for row in ROWS}
    for line, entry in enumerate(entries, start=2):
        if entry["row"] not in found:
            continue
        if None in entry or any(entry[name] is None for name in ("where", "value", "netlist")):
            raise StudyError(f"{path}, line {line}: the line does not have the header's columns")
        if entry["netlist"] != EXTRACTED:
            raise StudyError(f"{path}, line {line}: {entry['row']} at {entry['where']} was judged on the "
                             f"{entry['netlist']!r} netlist, not on the extracted layout")
        try:
            value = float(entry["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or not entry["where"]:
            raise StudyError(f"{path}, line {line}: {entry['row']} at {entry['where']!r} is {entry['value']!r}, "
                             f"not a finite number at a named corner")
        found[entry["row"]].append((value, entry["where"]))

    # Take each row's least value and check it against the report's own figure
    picked = {}
    for row, values in found.items():
        if not values:
            raise StudyError(f"{path} holds no value of {row}")
        least = min(value for value, _ in values)
        corners = list(dict.fromkeys(where for value, where in values if value == least))
        reported = report["figures"].get(f"spec.{row}")
        if not isinstance(reported, (int, float)) or not math.isclose(reported, least, rel_tol=AGREEMENT):
            raise StudyError(f"{path} gives {row} at least {least} ({', '.join(corners)}), but the report's "
                             f"figure is {reported!r}")
        picked[row] = (least, corners)
    return picked, report, digest


def datasheet_figures(path):
    """Worst figure and corner of each row of ROWS from a datasheet's Specification table, and the sentence
    that names its sign-off run."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read the datasheet {path}: {error}") from error
    run = re.search(r"from the sign-off run (`[^`]+`) of commit (\w+)", text)
    section = re.search(r"(?ms)^## Specification\n(.*?)(?=^## |\Z)", text)
    if not run or not section:
        raise StudyError(f"{path} names no sign-off run or has no Specification section")
    table = [line for line in section[1].splitlines() if line.startswith("|")]
    if len(table) < 3:
        raise StudyError(f"{path}: the Specification section holds no table")
    columns = [cell.strip() for cell in table[0].strip("|").split("|")]
    if not {"Row", "Worst", "Corner"} <= set(columns):
        raise StudyError(f"{path}: the Specification table has no Row, Worst and Corner columns")
    picked = {}
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(columns):
            raise StudyError(f"{path}: the line '{line}' does not have the header's columns")
        entry = dict(zip(columns, cells))
        if entry["Row"] not in ROWS:
            continue
        try:
            value = float(entry["Worst"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or not entry["Corner"] or entry["Row"] in picked:
            raise StudyError(f"{path}: {entry['Row']} is given as {entry['Worst']!r} at {entry['Corner']!r}, "
                             f"not once as a finite number at a named corner")
        picked[entry["Row"]] = (value, [entry["Corner"]])
    missing = [row for row in ROWS if row not in picked]
    if missing:
        raise StudyError(f"{path} holds no worst figure of {', '.join(missing)}")
    return picked, f"{run[1]} of commit {run[2]}"


def model_figures(picked):
    """Gain, slew rate and GBW of one op-amp in the sky130 loop's units, with the slower edge's slew rate."""
    slew = min(("slew_rise", "slew_fall"), key=lambda row: picked[row][0])
    return {"gain_db": picked["gain"][0], "slew_vus": picked[slew][0],
            "gbw_mhz": picked["unity_gain_bandwidth"][0]}, slew


def both_blocks(study, first, second):
    """SQNDR at each amplitude of the set, with the first op-amp at first and the second at second."""
    held = lab_amplifier(second, study.slew_scale)
    paired = replace(study, integrator="first", held=held)
    return sky130_figures(paired, first["gain_db"], first["slew_vus"], first["gbw_mhz"])[0]


def judged(least, target):
    return "met" if least >= target else "missed"


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise StudyError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/two_blocks/two_blocks.py")
    for name, cell in BLOCKS.items():
        parser.add_argument(f"--{name}", default=f"build/signoff/{cell}",
                            help=f"sign-off folder of {cell} (default build/signoff/{cell})")
    parser.add_argument("--first-datasheet", metavar="DATASHEET",
                        help="take the first block's worst figures from its datasheet instead of a sign-off folder")
    args = parser.parse_args(argv)
    try:
        # Read and check both runs before the model runs
        study = load_study(REQUIREMENTS["first"])
        blocks = {}
        for name, cell in BLOCKS.items():
            if name == "first" and args.first_datasheet:
                path = ROOT / args.first_datasheet
                picked, run = datasheet_figures(path)
                blocks[name] = (cell, path, picked, None, run)
            else:
                folder = ROOT / getattr(args, name)
                blocks[name] = (cell, folder, *worst_figures(folder, cell))

        say(f"# Generated by studies/two_blocks/two_blocks.py at commit {commit()}. Do not edit. Run as")
        interpreter = Path(sys.executable)
        say(f"#     {interpreter.relative_to(ROOT) if interpreter.is_relative_to(ROOT) else 'python3'} "
            f"studies/two_blocks/two_blocks.py {' '.join(argv if argv is not None else sys.argv[1:])}")
        say(f"{tone_text(study.loop)}, {amplitude_text(study)}, from {shown(study.source)}")
        figures = {}
        for name, (cell, folder, picked, report, digest) in blocks.items():
            if report is None:
                say(f"{name} integrator: {cell}, {shown(folder)}, worst figures of the sign-off run {digest}")
            else:
                say(f"{name} integrator: {cell}, {shown(folder)}, report.json SHA-256 {digest[:8]}, "
                    f"verdict {report.get('verdict')}")
            for row, (value, corners) in picked.items():
                say(f"  {row} {value:.5g} {ROWS[row]} at {', '.join(corners)}")
            figures[name], slew = model_figures(picked)
            say(f"  model: {figures[name]['gain_db']:.5g} dB, {figures[name]['slew_vus']:.5g} V/us ({slew}), "
                f"{figures[name]['gbw_mhz']:.5g} MHz")

        # Run the loop with both op-amps at their worst figures
        sqndr = both_blocks(study, figures["first"], figures["second"])
        least = float(least_over_set(sqndr))
        worst = int(sqndr.argmin())
        say(f"SQNDR over the set: {figures_text(sqndr)} at {study.amplitudes[worst]:.4g} V")
        say(f"target {study.target_db:g} dB (stretch, gates nothing): {judged(least, study.target_db)}")
    except (StudyError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
