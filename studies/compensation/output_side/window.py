#!/usr/bin/env python3
"""Window table of the output-side nulling device"""

import csv
import sys
from pathlib import Path

LENGTHS = {"g15": 0.15, "g35": 0.35, "g50": 0.5, "g100": 1.0, "g200": 2.0}
LEVELS = ("low", "mid", "high")
CC_NOMINAL = 658.8e-15
MIM = {"high": 914.0 / 812.0, "low": 715.9 / 812.0}
CLOAD = 2e-12 + 95e-15


def main():
    values = Path(sys.argv[1])
    rows = list(csv.DictReader(values.open()))
    bad = [row["corner"] for row in rows if row["problems"] or "MISSING" in row.values()]
    if bad:
        sys.exit(f"{values}: corners with problems: {', '.join(bad)}")

    # Print Rz gm6 of one finger at L = 0.5 um at each corner and level
    print("| Corner | vout V (low / mid / high) | VGS - VT mV (low / mid / high) | Rz gm6, one finger of 1 um x 0.5 um "
          "(low / mid / high) |")
    print("|---|---|---|---|")
    for row in rows:
        vout = " / ".join(f"{float(row['vout_' + level]):.3f}" for level in LEVELS)
        overdrive = " / ".join(f"{(float(row['vgs_' + level]) - float(row['vth_' + level])) * 1e3:.0f}"
                               for level in LEVELS)
        product = " / ".join(f"{float(row['gm6_' + level]) / float(row['g50_' + level]):.1f}" for level in LEVELS)
        print(f"| {row['corner']} | {vout} | {overdrive} | {product} |")

    # Compare the spread of each length with the window at both MIM corners
    upper = {corner: 1 + CLOAD / (CC_NOMINAL * scale) for corner, scale in MIM.items()}
    print()
    print(f"Window 1.2 to {upper['high']:.2f} with the MIM high ({upper['high'] / 1.2:.2f} to 1), "
          f"1.2 to {upper['low']:.2f} with the MIM low ({upper['low'] / 1.2:.2f} to 1).")
    print()
    print("| L um | Least Rz gm6, one finger | Where | Largest | Where | Spread | Over the MIM-high window |")
    print("|---|---|---|---|---|---|---|")
    for key, length in LENGTHS.items():
        points = [(float(row["gm6_" + level]) / float(row[f"{key}_{level}"]), row["corner"], level)
                  for row in rows for level in LEVELS]
        least, largest = min(points), max(points)
        spread = largest[0] / least[0]
        print(f"| {length:g} | {least[0]:.2f} | {least[1]} {least[2]} | {largest[0]:.0f} | {largest[1]} {largest[2]} "
              f"| {spread:.0f} | {spread / (upper['high'] / 1.2):.0f} times |")


if __name__ == "__main__":
    main()
