"""Pre- to post-layout shift"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VERIFICATION = ROOT / "designs" / "integrator_ota" / "verification.md"
VALUES = ROOT / "build" / "signoff" / "integrator_ota" / "spec" / "values.csv"

# Row, column of the schematic table, sense, unit
ROWS = (
    ("gain", "Gain dB", "min", "dB"),
    ("gain_at_step_low", "Gain low dB", "min", "dB"),
    ("gain_at_step_high", "Gain high dB", "min", "dB"),
    ("unity_gain_bandwidth", "UGBW MHz", "min", "MHz"),
    ("phase_margin", "PM deg", "min", "deg"),
    ("slew_rise", "SR rise", "min", "V/us"),
    ("slew_fall", "SR fall", "min", "V/us"),
    ("supply_current", "IDD uA", "max", "uA"),
)


class ShiftError(Exception):
    pass


def schematic_table(path):
    """{row column: {corner: value}} from the every-corner table of the verification report."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("## Every corner")
    except ValueError as error:
        raise ShiftError(f"{path}: no 'Every corner' section") from error
    table = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise ShiftError(f"{path}: the every-corner table is empty")
    header = [cell.strip() for cell in table[0].strip("|").split("|")]
    values = {}
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ShiftError(f"{path}: cannot read the line {line!r}")
        for name, cell in zip(header[1:], cells[1:]):
            values.setdefault(name, {})[cells[0]] = float(cell)
    return values


def extracted_table(path):
    """{row: {corner: value}} of the layout netlist from sign-off's values.csv."""
    values = {}
    with open(path, newline="") as table:
        for line in csv.DictReader(table):
            if line["netlist"] == "layout":
                values.setdefault(line["row"], {})[line["where"]] = float(line["value"])
    if not values:
        raise ShiftError(f"{path}: no figure of the layout netlist")
    return values


def worst(values, sense):
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda name: (values[name], name))
    return corner, values[corner]


def shifts(schematic, extracted):
    lines = []
    for row, column, sense, unit in ROWS:
        if column not in schematic or row not in extracted:
            raise ShiftError(f"row {row}: missing from the schematic or the extracted figures")
        corner, before = worst(schematic[column], sense)
        if corner not in extracted[row]:
            raise ShiftError(f"row {row}: no extracted figure at {corner}")
        after = extracted[row][corner]
        worst_corner, worst_after = worst(extracted[row], sense)
        lines.append((row, corner, before, after, after - before, worst_corner, worst_after, unit))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="shift of each binding row from schematic to extraction")
    parser.add_argument("--verification", default=VERIFICATION)
    parser.add_argument("--values", default=VALUES)
    args = parser.parse_args(argv)
    try:
        rows = shifts(schematic_table(args.verification), extracted_table(args.values))
    except (OSError, ShiftError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("| Row | Worst corner, schematic | Schematic | Extracted there | Shift | Worst, extracted |")
    print("|---|---|---|---|---|---|")
    for row, corner, before, after, shift, worst_corner, worst_after, unit in rows:
        print(f"| {row} | {corner} | {before:.2f} {unit} | {after:.2f} {unit} | {shift:+.2f} {unit} "
              f"| {worst_after:.2f} {unit} ({worst_corner}) |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
