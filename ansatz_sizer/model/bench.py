"""Modulator SQNDR bench"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import BUILD, ROOT
from ..spice import SpiceError, run
from .loop import Amplifier, ModelError
from .search import REQUIREMENT, evaluator, load_study

BENCHES = ROOT / "benches"
# Testbenches the bench reruns on the sign-off netlist, and what each must print
MEASURES = {"ac": ("gain_db", "ugbw_mhz"), "slew": ("sr_rise_vus", "sr_fall_vus")}
SIGNOFF_VALUES = BUILD / "signoff" / "integrator_ota" / "spec" / "values.csv"
# Rows of the sign-off table that hold the same figures
ROWS = {"gain_db": "gain", "ugbw_mhz": "unity_gain_bandwidth", "sr_rise_vus": "slew_rise",
        "sr_fall_vus": "slew_fall", "sqndr_db": "modulator_sqndr"}
FIGURES = {row: name for name, row in ROWS.items()}
TOLERANCE_DB = 0.5


class BenchError(Exception):
    pass


def signoff_files(environment):
    """Header, netlist and run folder that signoff hands to a command bench."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = environment.get(name)
        if not value:
            raise BenchError(f"{name} is not set, so this is not a sign-off run")
        paths[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} names {paths[name]}, which is not a file")
    if not paths["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"SIGNOFF_DIR names {paths['SIGNOFF_DIR']}, which is not a folder")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def deck(bench, header, netlist):
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def measure(header, netlist, folder, log=print):
    """Gain, unity-gain frequency and both slew rates from the ac and slew testbenches."""
    figures = {}
    for bench, names in MEASURES.items():
        result = run(deck(bench, header, netlist), f"modulator_{bench}", names, folder=Path(folder) / bench)
        figures.update({name: result.figures[name] for name in names})
        log(f"{bench}: " + ", ".join(f"{name} {result.figures[name]:.6g}" for name in names))
    return figures


def amplifier(figures, study):
    """The op-amp of the lab's loop that the measured sky130 figures stand for, with the worse slew rate."""
    missing = [name for name in ("gain_db", "ugbw_mhz", "sr_rise_vus", "sr_fall_vus") if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} among the measured figures")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} is {value!r}, not a finite number")
    slew = min(figures["sr_rise_vus"], figures["sr_fall_vus"])
    if figures["ugbw_mhz"] <= 0 or slew <= 0:
        raise BenchError(f"unity-gain frequency {figures['ugbw_mhz']} MHz and slew rate {slew} V/us must be positive")
    return Amplifier(10 ** (figures["gain_db"] / 20), slew * 1e6 / study.slew_scale, figures["ugbw_mhz"] * 1e6)


def sqndr(figures, study):
    measured = amplifier(figures, study)
    return float(np.ravel(evaluator(study)(measured.gain, measured.slew, measured.gbw))[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ansatz_sizer.model.bench")
    parser.add_argument("--requirement", default=REQUIREMENT)
    args = parser.parse_args(argv)
    try:
        study = load_study(args.requirement)
        header, netlist, folder = signoff_files(os.environ)
        figures = measure(header, netlist, folder)
        value = sqndr(figures, study)
    except (BenchError, SpiceError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sqndr_db = {value:.4f}")
    return 0


def typical_values(path):
    """The typical figures of the sign-off table that the comparison needs, by bench figure name."""
    found = {}
    try:
        with open(path, newline="") as table:
            rows = list(csv.DictReader(table))
    except (OSError, csv.Error) as error:
        raise BenchError(f"cannot read the sign-off table {path}: {error}") from error
    for row in rows:
        if not {"row", "where", "value"} <= set(row):
            raise BenchError(f"{path} has no row, where and value columns")
        if row["where"] != "typical" or row["row"] not in FIGURES:
            continue
        name = FIGURES[row["row"]]
        try:
            number = float(row["value"])
        except (TypeError, ValueError) as error:
            raise BenchError(f"{path}: {row['row']} at typical is {row['value']!r}, not a number") from error
        if name in found and found[name] != number:
            raise BenchError(f"{path} holds {row['row']} at typical twice, {found[name]} and {number}")
        found[name] = number
    missing = [row for name, row in ROWS.items() if name not in found]
    if missing:
        raise BenchError(f"{path} holds no typical value of {', '.join(missing)}")
    return found


def check(values, study, log=print):
    """The bench's SQNDR at typical against the model fed the ac and slew benches' figures of the same run."""
    expected = sqndr(values, study)
    difference = values["sqndr_db"] - expected
    log(f"modulator bench {values['sqndr_db']:.3f} dB at typical, the model on the ac and slew benches' "
        f"figures {expected:.3f} dB, {difference:+.3f} dB apart")
    return abs(difference) <= TOLERANCE_DB


def check_main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer check-modulator")
    parser.add_argument("--values", default=SIGNOFF_VALUES)
    parser.add_argument("--requirement", default=REQUIREMENT)
    args = parser.parse_args(argv)
    try:
        study = load_study(args.requirement)
        agreed = check(typical_values(args.values), study)
    except (BenchError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not agreed:
        print(f"error: the modulator bench differs from the model by more than {TOLERANCE_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
