"""Corner-aware gm/ID sizer"""

import argparse
import dataclasses
import itertools
import math
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BUILD, ROOT, reference
from .pin import PIN_FREQUENCIES
from .lut import TABLES, TableError, corner_key, load_tables
from .model.loop import ModelError
from .model.search import LEAST, load_study, read_least
from .prediction import (DEVICES, MISMATCH_VTH, Circuit, PredictionError, common_window, input_window, mim_corners,
                         mim_scale, predict)
from .requirement import (CELL_TITLES, REQUIREMENT, FactorError, RequirementError, default_cell, factor_table,
                          factors_path, load_requirement, outputs, read_factors)
from .sizing import SizingError
from .spice import TYPICAL, SpiceError, corners_from_limits
from .topology import MOSFETS

SIZING = ROOT / "designs" / default_cell() / "sizing.toml"
REPORT = SIZING.with_name("prediction.md")
GENERATOR = "ansatz-sizer size"
REFERENCE_ROUNDS = 3

# Rows the sizer predicts, with the sense of each limit
ROWS = {
    "gain": ("gain_db", "min"),
    "gain_at_step_low": ("gain_low_db", "min"),
    "gain_at_step_high": ("gain_high_db", "min"),
    "unity_gain_bandwidth": ("ugbw_mhz", "min"),
    "phase_margin": ("pm_deg", "min"),
    "slew_rise": ("sr_rise_vus", "min"),
    "slew_fall": ("sr_fall_vus", "min"),
    "supply_current": ("idd_ua", "max"),
    "input_offset": ("vos_mv", "max"),
}
# Rows the modulator study sets a floor on, with the least figure that applies
MODULATOR_ROWS = {
    "gain": "gain_db",
    "gain_at_step_low": "gain_db",
    "gain_at_step_high": "gain_db",
    "unity_gain_bandwidth": "gbw_mhz",
    "slew_rise": "slew_vus",
    "slew_fall": "slew_vus",
}
# Least headroom at vcm and at vcm -/+ the step, in the prediction's figures
HEADROOMS = ("headroom_v", "headroom_low_v", "headroom_high_v")
# Extra margin the analytic screen asks for, taken back by the exact check
SCREEN_SLACK = {"ugbw_mhz": 1.10, "pm_deg": 1.0}
SHORTLIST = 60


class SizerError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    """Margins the search spent and rows it gave up to reach its choice, with the goals it judged by."""
    spent: tuple
    relaxed: tuple
    goals: dict
    left: dict = dataclasses.field(default_factory=dict)


def signoff_files(cell=None):
    """A cell's locked limits and its sign-off configuration, which holds the project's own rows."""
    folder = ROOT / "signoff"
    cell = cell or default_cell()
    return folder / f"{cell}.limits.toml", folder / f"{cell}.toml"


def check_requirement(path):
    """Read the whole requirement, its modulator study, the cell's limits, its sign-off configuration and its
    offset factors before anything is simulated or written. Returns the sizer's requirement and the study."""
    requirement = load_requirement(path)
    try:
        study = load_study(path)
    except ModelError as error:
        raise RequirementError(str(error)) from error
    for kind, found in zip(("locked limits", "sign-off configuration"), signoff_files(requirement.cell)):
        if not found.is_file():
            raise RequirementError(f"{path}: cell {requirement.cell!r} has no {kind} ({shown(found)})")
    try:
        read_factors(factors_path(requirement.cell))
    except FactorError as error:
        raise RequirementError(str(error)) from error
    return requirement, study


def spec_limits(path=None, config=None, cell=None):
    """Limits of the rows the sizer predicts, the locked ones and the project's own."""
    locked, own = signoff_files(cell)
    path, config = path or locked, config or own
    rows = []
    for source in (Path(path), Path(config)):
        try:
            rows += tomllib.loads(source.read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SizerError(f"cannot read limits from {source}: {error}") from error
    found = {}
    for row in rows:
        name = row.get("name")
        if name in ROWS and not row.get("stretch", False):
            sense = ROWS[name][1]
            if sense not in row or isinstance(row[sense], bool) or not isinstance(row[sense], (int, float)):
                raise SizerError(f"{path}: row {name} has no numeric {sense}")
            found[name] = float(row[sense])
    missing = sorted(set(ROWS) - set(found))
    if missing:
        raise SizerError(f"{path} and {config}: no binding row for {', '.join(missing)}")
    return found


def modulator_limits(least=LEAST):
    """Least figures of the modulator study, by row."""
    try:
        figures = read_least(least)
    except ModelError as error:
        raise SizerError(str(error)) from error
    return {row: figures[name] for row, name in MODULATOR_ROWS.items()}


def limits(path=None, config=None, least=LEAST, cell=None):
    """The stricter, row by row, of the specification's limit and the modulator's least figure."""
    found = spec_limits(path, config, cell)
    derived = modulator_limits(least)
    return {row: max(value, derived[row]) if row in derived else value for row, value in found.items()}


def targets(row_limits, requirement):
    """Predicted value each row must reach, the limit with its margin."""
    margins = requirement.margins
    return {
        "gain": row_limits["gain"] + 20 * math.log10(1 + margins["gain"]),
        "gain_at_step_low": row_limits["gain_at_step_low"] + 20 * math.log10(1 + margins["gain"]),
        "gain_at_step_high": row_limits["gain_at_step_high"] + 20 * math.log10(1 + margins["gain"]),
        "unity_gain_bandwidth": row_limits["unity_gain_bandwidth"] * (1 + margins["unity_gain_bandwidth"]),
        "phase_margin": row_limits["phase_margin"] + margins["phase_margin_deg"],
        "slew_rise": row_limits["slew_rise"] * (1 + margins["slew"]),
        "slew_fall": row_limits["slew_fall"] * (1 + margins["slew"]),
        "supply_current": row_limits["supply_current"] * (1 - margins["supply_current"]),
        "input_offset": row_limits["input_offset"] / (1 + margins["input_offset"]),
    }


def worst(figures, row):
    """Worst corner value of a row over the corner axis."""
    name, sense = ROWS[row]
    values = np.where(np.isnan(figures[name]), -np.inf if sense == "min" else np.inf, figures[name])
    return values.min(axis=0) if sense == "min" else values.max(axis=0)


def extremes(figures, rows):
    """Worst value over the corners of each row, and the least headroom at vcm and at each step."""
    found = {row: worst(figures, row) for row in rows}
    for name in HEADROOMS:
        found[name] = figures[name].min(axis=0)
    return found


def misses_of(found, goals, row_limits):
    """Shortfall of each candidate against each goal, as a fraction of the row's margin, zero where met."""
    misses = {}
    for row, goal in goals.items():
        value = found[row]
        sense = ROWS[row][1]
        span = max(abs(goal - row_limits[row]), 1e-9)
        gap = goal - value if sense == "min" else value - goal
        misses[row] = np.where(np.isfinite(value), np.maximum(gap, 0) / span, 10.0)
    misses["headroom"] = np.maximum(-found["headroom_v"], 0) / 0.05

    # Saturation at vcm -/+ the step belongs to the step rows, and goes when they are given up
    for row, name in (("gain_at_step_low", "headroom_low_v"), ("gain_at_step_high", "headroom_high_v")):
        if row in misses:
            misses[row] = np.maximum(misses[row], np.maximum(-found[name], 0) / 0.05)
    return misses


def shortfall(figures, goals, row_limits):
    """Shortfall of each candidate against each goal, as a fraction of the row's margin, zero where met."""
    return misses_of(extremes(figures, goals), goals, row_limits)


def spent(requirement, keys):
    """The requirement with the margins named set to zero, or to the fraction left of each where keys holds
    (name, fraction) pairs."""
    left = dict(key if isinstance(key, tuple) else (key, 0.0) for key in keys)
    return dataclasses.replace(requirement, margins={key: value * left.get(key, 1.0)
                                                     for key, value in requirement.margins.items()})


def attempts(requirement):
    """(rows given up, margins spent) in the order they are tried: every margin in the requirement's order
    before the next row is given up, and the fewest margins spent for each set of rows. With [search] steps
    above 1, each margin is spent in that many equal steps, and an entry names (margin, fraction left)."""
    steps = requirement.steps
    if steps == 1:
        margins = [tuple(requirement.spend[:count]) for count in range(len(requirement.spend) + 1)]
    else:
        margins = [()]
        for count, key in enumerate(requirement.spend):
            done = tuple((name, 0.0) for name in requirement.spend[:count])
            margins += [done + ((key, (steps - step) / steps),) for step in range(1, steps + 1)]
    return [(tuple(requirement.relax[:count]), keys) for count in range(len(requirement.relax) + 1)
            for keys in margins]


def worst_corners(figures, goals, row_limits, corners, count=2):
    """Corners where the prediction keeps the least of any row's margin."""
    slack = []
    for index, corner in enumerate(corners):
        least = np.inf
        for row, goal in goals.items():
            name, sense = ROWS[row]
            value = figures[name][index, 0]
            span = max(abs(goal - row_limits[row]), 1e-9)
            kept = (value - row_limits[row]) / span if sense == "min" else (row_limits[row] - value) / span
            least = min(least, kept)
        slack.append((least, index))
    return [corners[index].name for _, index in sorted(slack)[:count]]


def shapes(grid):
    """The requirement's grid of first-stage shapes, before the currents and the second stage are chosen."""
    keys = ("ibias", "ls", "unit", "cc_side", "cc_units", "l1", "nf1", "l3", "nf3")
    bias = ((grid.ibias, grid.source_length, grid.bias_finger),)
    pair = itertools.product(grid.pair_lengths, grid.pair_fingers)
    mirror = tuple(itertools.product(grid.mirror_lengths, grid.mirror_fingers))
    rows = [(ibias, ls, unit, side, units, l1, nf1, l3, nf3)
            for (ibias, ls, unit), (side, units), (l1, nf1), (l3, nf3)
            in itertools.product(bias, grid.miller, tuple(pair), mirror)]
    columns = np.array(rows, dtype=float)
    design = {key: columns[:, index] for index, key in enumerate(keys)}
    design["nf8"] = np.round(design.pop("unit") ** -1 * design["ibias"])
    # Take one finger of bias current for the nfet bias node, which feeds only the reference's level sink
    design["nf10"] = np.ones_like(design["ibias"])
    design["l11"] = np.full_like(design["ibias"], grid.reference_sink_length)
    design["nf11"] = np.ones_like(design["ibias"])
    return design


def bias_devices(design):
    """M8, M10 and M11 of the bias row the grid holds, as (model, nodes, length, finger width, fingers)."""
    values = {key: np.unique(design[key]) for key in ("ls", "nf8", "nf10", "l11", "nf11")}
    if any(len(value) != 1 for value in values.values()):
        raise SizerError("the reference step needs a single bias row in the grid")
    ls, nf8, nf10, l11, nf11 = (float(values[key][0]) for key in ("ls", "nf8", "nf10", "l11", "nf11"))
    return {"M8": (MOSFETS["M8"][0], MOSFETS["M8"][1], ls, 2.0, int(nf8)),
            "M10": (MOSFETS["M10"][0], MOSFETS["M10"][1], ls, 2.0, int(nf10)),
            "M11": (MOSFETS["M11"][0], MOSFETS["M11"][1], l11, 1.0, int(nf11))}


def levels_of(sizing, corners):
    """The committed reference level and pin admittance at each corner, for the prediction code."""
    return [(*sizing.level(corner.name), sizing.pin(corner.name)) for corner in corners]


def unique_rows(design, keys):
    """Distinct combinations of some design columns, and the index of each candidate's combination."""
    stacked = np.stack([design[key] for key in keys], axis=1)
    distinct, inverse = np.unique(stacked, axis=0, return_inverse=True)
    return {key: distinct[:, index] for index, key in enumerate(keys)}, inverse.ravel()


def tail_fingers(tables, corners, design, goal_mhz, requirement):
    """Least tail finger count whose pair gm gives the bandwidth goal at every corner, by the one-pole estimate."""
    keys = ("ibias", "ls", "nf8", "cc_side", "cc_units", "l1", "nf1")
    distinct, inverse = unique_rows(design, keys)
    chosen = np.full(distinct["ibias"].shape, np.nan)
    high = mim_scale(distinct["cc_side"], mim_corners(), "high")
    for count in requirement.grid.tail_fingers:
        enough = np.ones(distinct["ibias"].shape, dtype=bool)
        for corner in corners:
            table = tables[corner_key(corner.process, corner.temp)]
            capacitance = distinct["cc_units"] * table.mim(distinct["cc_side"]) * high + requirement.wiring["x_to_vout"]
            pair = table.device("pfet", distinct["l1"], distinct["nf1"])
            source = table.device("pfet", distinct["ls"], distinct["nf8"])
            vsg8 = table.diode_voltage(source, distinct["ibias"] / distinct["nf8"])
            tail = table.device("pfet", distinct["ls"], np.full_like(distinct["ibias"], count))
            current = table.lookup(tail, ("id",), vsg8, 0.3)["id"] * count / 2
            vsg1 = table.gate_voltage(pair, current / distinct["nf1"], 0.4)
            gm = table.lookup(pair, ("gm",), vsg1, 0.4)["gm"] * distinct["nf1"]
            enough &= gm / (2 * math.pi * capacitance) >= goal_mhz * 1e6 * SCREEN_SLACK["ugbw_mhz"]
        chosen = np.where(np.isnan(chosen) & enough, count, chosen)
    return chosen[inverse]


def second_stage_fingers(tables, design):
    """M6 fingers that put its gate at the mirror's VGS at typical, for no systematic offset."""
    table = tables[corner_key(TYPICAL.process, TYPICAL.temp)]
    mirror = table.device("nfet", design["l3"], design["nf3"])
    source = table.device("pfet", design["ls"], design["nf8"])
    vsg8 = table.diode_voltage(source, design["ibias"] / design["nf8"])
    tail = table.device("pfet", design["ls"], design["nf5"])
    output = table.device("pfet", design["ls"], design["nf7"])
    half = table.lookup(tail, ("id",), vsg8, 0.35)["id"] * design["nf5"] / 2
    vgs3 = table.diode_voltage(mirror, half / design["nf3"])
    i7 = table.lookup(output, ("id",), vsg8, TYPICAL.vdd / 2)["id"] * design["nf7"]
    stage = table.device("nfet", design["l6"], np.ones_like(design["l6"]))
    per_finger = table.lookup(stage, ("id",), vgs3, TYPICAL.vdd / 2)["id"]
    return np.maximum(1, np.round(i7 / per_finger))


def expand(design, values, key):
    """Every candidate once for each value of a new column."""
    count = len(values)
    expanded = {name: np.repeat(column, count) for name, column in design.items()}
    expanded[key] = np.tile(np.asarray(values, dtype=float), len(design["ibias"]))
    return expanded


def take(design, index):
    return {key: values[index] for key, values in design.items()}


def screen(tables, corners, design, requirement, levels, chunk=20000):
    """Analytic worst value of every row and headroom for each candidate, in chunks, and the typical supply,
    so that any set of goals can be judged from them."""
    found, supply = {}, []
    for start in range(0, len(design["ibias"]), chunk):
        part = take(design, slice(start, start + chunk))
        figures, _ = predict(tables, corners, part, requirement, levels, exact=False)
        for key, value in extremes(figures, ROWS).items():
            found.setdefault(key, []).append(value)
        supply.append(figures["idd_ua"][0])
    if not supply:
        return {key: np.zeros(0) for key in (*ROWS, *HEADROOMS)}, np.zeros(0)
    return {key: np.concatenate(values) for key, values in found.items()}, np.concatenate(supply)


def screen_targets(goals):
    """Goals of the analytic screen, which asks for more phase margin than the exact check."""
    return dict(goals, phase_margin=goals["phase_margin"] + SCREEN_SLACK["pm_deg"])


def meets(misses, rows=None):
    """Candidates that meet the rows named, every row if none are."""
    return np.all(np.stack([misses[row] <= 0 for row in (misses if rows is None else rows)]), axis=0)


def concatenate(parts):
    return {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}


def choose(found, supply, row_limits, requirement, confirm):
    """First candidate, by the rows it gives up and then by supply, that the exact figures of confirm(index)
    show to meet every row kept. Margins are spent in the requirement's order before a row is given up.
    Returns (index, rank, figures, unmet rows, plan), or None when no attempt finds one."""
    for relaxed, keys in attempts(requirement):
        goals = targets(row_limits, spent(requirement, keys))
        screened = misses_of(found, screen_targets(goals), row_limits)
        kept = [row for row in screened if row not in relaxed]
        given_up = sum((screened[row] for row in relaxed), np.zeros_like(supply))
        eligible = meets(screened, kept)
        order = [index for index in np.lexsort((np.arange(len(supply)), supply, given_up)) if eligible[index]]
        for rank, index in enumerate(order[:SHORTLIST]):
            figures = confirm(int(index))
            exact = shortfall(figures, goals, row_limits)
            if all(exact[row][0] <= 0 for row in kept):
                unmet = [row for row, miss in exact.items() if miss[0] > 0]
                names = tuple(key[0] if isinstance(key, tuple) else key for key in keys)
                left = {key[0]: key[1] for key in keys if isinstance(key, tuple)}
                return int(index), rank, figures, unmet, Plan(names, tuple(relaxed), goals, left)
    return None


def search(tables, corners, requirement, row_limits, levels, log=print):
    goals = targets(row_limits, requirement)
    screen_goals = screen_targets(goals)
    grid = requirement.grid
    design = shapes(grid)
    log(f"grid: {len(design['ibias'])} first-stage shapes")

    # Drop pairs too small for the offset goal on their own, unless offset may be given up
    if "input_offset" not in requirement.relax:
        area = design["nf1"] * 2.0 * design["l1"]
        pair_sigma = math.sqrt(2) * MISMATCH_VTH["pfet"] / np.sqrt(area)
        design = take(design, 3e3 * pair_sigma <= goals["input_offset"])
        log(f"offset of the pair alone leaves {len(design['ibias'])} shapes")

    # Choose the tail current of each shape from the bandwidth goal
    design["nf5"] = tail_fingers(tables, corners, design, goals["unity_gain_bandwidth"], requirement)
    design = take(design, ~np.isnan(design["nf5"]))
    log(f"bandwidth goal reached by {len(design['ibias'])} shapes")

    # Judge the first stage with a nominal second stage
    trial = dict(design, l6=np.full_like(design["ibias"], grid.nominal_second_stage_length),
                 nf7=np.full_like(design["ibias"], grid.nominal_output_fingers))
    trial["nf6"] = second_stage_fingers(tables, trial)
    found, _ = screen(tables, corners, trial, requirement, levels)
    misses = misses_of(found, goals, row_limits)
    rows = ["slew_fall", "headroom"] + (["input_offset"] if "input_offset" not in requirement.relax else [])
    design = take(design, meets(misses, rows))
    log(f"{', '.join(rows)} leave {len(design['ibias'])} shapes")
    if not len(design["ibias"]):
        raise SizerError(f"no first-stage shape meets {', '.join(rows)}; widen the grid")

    # Raise the output current of each shape and second-stage length until it meets every row
    active = expand(design, grid.second_stage_lengths, "l6")
    seen, seen_found, seen_supply = [], [], []
    for count in grid.output_fingers:
        if not len(active["ibias"]):
            break
        active["nf7"] = np.full_like(active["ibias"], count)
        active["nf6"] = second_stage_fingers(tables, active)
        found, supply = screen(tables, corners, active, requirement, levels)
        misses = misses_of(found, screen_goals, row_limits)
        seen.append(dict(active))
        seen_found.append(found)
        seen_supply.append(supply)
        done = meets(misses, tuple(goals) + ("headroom",)) | (misses["supply_current"] > 0)
        active = take(active, ~done)
    design = concatenate(seen)
    found = concatenate(seen_found)
    misses = misses_of(found, screen_goals, row_limits)
    supply = np.concatenate(seen_supply)
    total = sum(misses.values())
    log(f"screen: {int(meets(misses, tuple(misses)).sum())} of {len(supply)} candidates meet every row "
        "at every corner; rows met: " + ", ".join(f"{row} {int((miss <= 0).sum())}" for row, miss in misses.items()))

    # Confirm the cheapest candidates with the nodal loop and the exact slew
    exact_figures = {}

    def confirm(index):
        if index not in exact_figures:
            exact_figures[index] = predict(tables, corners, take(design, np.array([index])), requirement, levels,
                                           exact=True)[0]
        return exact_figures[index]

    chosen = choose(found, supply, row_limits, requirement, confirm)
    if chosen is not None:
        index, rank, figures, unmet, plan = chosen
        log(f"chosen: candidate {index}, rank {rank + 1} of the eligible; margins spent: "
            f"{', '.join(key + (f' ({plan.left[key]:.2g} left)' if plan.left.get(key) else '') for key in plan.spent) or 'none'}; rows given up: {', '.join(plan.relaxed) or 'none'}; "
            f"misses {', '.join(unmet) or 'nothing'}")
        return take(design, np.array([index])), figures, unmet, plan

    # Fall back to the candidate that eats least into the margins, by the exact check of the best screened
    best = None
    goals = targets(row_limits, requirement)
    for index in np.lexsort((np.arange(len(total)), supply, total))[:SHORTLIST]:
        candidate = take(design, np.array([index]))
        figures, _ = predict(tables, corners, candidate, requirement, levels, exact=True)
        exact = shortfall(figures, goals, row_limits)
        score = (float(sum(miss[0] for miss in exact.values())), float(supply[index]), int(index))
        if best is None or score < best[0]:
            best = (score, candidate, figures, exact)
    (_, _, index), candidate, figures, exact = best
    unmet = [row for row, miss in exact.items() if miss[0] > 0]
    log(f"no candidate meets every row; writing candidate {index} with unmet rows {', '.join(unmet)}")
    return candidate, figures, unmet, Plan((), tuple(unmet), goals)


def number(value):
    return f"{float(value):.6g}"


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def sizing_text(candidate, requirement, unmet, reference_sizes, corners, levels, clock_mhz):
    values = {key: float(value[0]) for key, value in candidate.items()}
    source = shown(requirement.source)
    lines = [f"# Generated by {GENERATOR} (ansatz_sizer/size.py) from {source}",
             "# and the gm/ID tables. Lengths and widths in um, widths per finger. Do not edit.", ""]
    if unmet:
        lines += [f"# Unmet predicted rows: {', '.join(unmet)}", ""]
    lines += ["[block]", f'cell = "{requirement.cell}"', 'kit = "sky130"', f"ibias_ua = {number(values['ibias'] * 1e6)}",
              f"cload_pf = {number(requirement.cload * 1e12)}", f"clock_mhz = {number(clock_mhz)}", ""]
    for name, (kind, length, count) in DEVICES.items():
        width = 2.0 if kind == "pfet" else 1.0
        lines += [f"[device.{name}]", f"l = {number(values[length])}", f"w = {number(width)}",
                  f"nf = {int(values[count])}", ""]
    for name, (length, width, count) in reference_sizes.items():
        lines += [f"[device.{name}]", f"l = {number(length)}", f"w = {number(width)}", f"nf = {int(count)}", ""]
    lines += ["[capacitor.CC]", f"w = {number(values['cc_side'])}", f"l = {number(values['cc_side'])}",
              f"units = {int(values['cc_units'])}", ""]
    for name, (width, length, units) in reference.CAPACITORS.items():
        lines += [f"[capacitor.{name}]", f"w = {number(width)}", f"l = {number(length)}", f"units = {units}", ""]
    lines += ["# The reference's pin level and supply current at each corner, from its own operating point, and the",
              "# pin's conductance (uS) and capacitance (fF) to AC ground at " + ", ".join(
                  f"{frequency / 1e6:.3g}" for frequency in PIN_FREQUENCIES) + " MHz"]
    for corner, (vcm, current, pin) in zip(corners, levels):
        lines += ["", f"[level.{corner.name}]", f"vcm_v = {vcm:.6f}", f"idd_ua = {current * 1e6:.6f}",
                  "pin_g_us = [" + ", ".join(f"{value * 1e6:.6g}" for value in pin.conductance) + "]",
                  "pin_c_ff = [" + ", ".join(f"{value * 1e15:.6g}" for value in pin.capacitance) + "]"]
    return "\n".join(lines) + "\n"


def design_from_sizing(sizing):
    """Design arrays of one committed sizing, for the prediction code."""
    by_name = {device.name: device for device in sizing.mosfets}
    design = {"ibias": np.array([sizing.ibias_ua * 1e-6])}
    for name, (kind, length, count) in DEVICES.items():
        device = by_name[name]
        expected = 2.0 if kind == "pfet" else 1.0
        if abs(device.w - expected) > 1e-9:
            raise SizerError(f"{name}: finger width {device.w} um, the tables hold {expected} um")
        for key, value in ((length, device.l), (count, device.nf)):
            if key in design and abs(design[key][0] - value) > 1e-9:
                raise SizerError(f"{name}: {key} = {value} differs from the rest of its group")
            design[key] = np.array([float(value)])
    capacitor = next(capacitor for capacitor in sizing.capacitors if capacitor.name == "CC")
    if abs(capacitor.w - capacitor.l) > 1e-9:
        raise SizerError("the Miller capacitor units must be square")
    design["cc_side"] = np.array([capacitor.w])
    design["cc_units"] = np.array([float(capacitor.units)])
    return design


def windows_of(tables, corners, candidate, requirement, levels):
    return [input_window(tables[corner_key(corner.process, corner.temp)], corner.vdd, candidate, requirement, level)
            for corner, level in zip(corners, levels)]


def window_text(tables, corners, candidate, requirement, levels):
    """Input common-mode window of the chosen sizing at each corner, against the reference's vcm."""
    windows = windows_of(tables, corners, candidate, requirement, levels)
    vcm_levels = [level[0] for level in levels]
    lines = ["The input common mode at which every device that must be saturated keeps VDS - VDSAT of "
             f"{requirement.headroom * 1e3:.0f} mV or more at that level and {requirement.step:g} V either side, in "
             "5 mV steps, and the device that fails first beyond each end:", "",
             "| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |", "|---|---|---|---|---|---|"]
    for corner, (low, high, below, above), vcm in zip(corners, windows, vcm_levels):
        lines.append(f"| {corner.name} | {vcm:.3f} | {low:.3f} | {below} | {high:.3f} | {above} |")
    low, high = common_window(windows)
    verdict = f"from {low:.3f} V to {high:.3f} V" if low <= high else "not defined, because a corner has none" \
        if math.isnan(low) else \
        f"empty (the highest low end is {low:.3f} V, the least high end {high:.3f} V)"
    lines += ["", f"One level for every corner would have to lie in the common window, which is {verdict}."]
    return "\n".join(lines)


def plan_text(plan, requirement):
    """What the search spent and gave up, in a sentence or two."""
    if plan is None:
        return []
    spent_text = ", ".join(f"{key} ({requirement.margins[key]:g} to "
                           f"{requirement.margins[key] * plan.left.get(key, 0.0):.4g})" for key in plan.spent)
    lines = [f"Margins spent, in the requirement's order: {spent_text or 'none'}.",
             f"Rows given up: {', '.join(plan.relaxed) or 'none'}."]
    return lines + [""]


def device_text(candidate):
    """Device table of a sizing, as the sizing file gives it."""
    lines = ["| Device | Kind | L um | Finger width um | Fingers |", "|---|---|---|---|---|"]
    for name, (kind, length, count) in DEVICES.items():
        width = 2.0 if kind == "pfet" else 1.0
        lines.append(f"| {name} | {MOSFETS[name][0].removeprefix('sky130_fd_pr__')} | {number(candidate[length][0])} | "
                     f"{number(width)} | {int(candidate[count][0])} |")
    side, units = number(candidate["cc_side"][0]), int(candidate["cc_units"][0])
    lines.append(f"| CC | cap_mim_m3_1 | {side} by {side} | - | {units} unit{'s' if units > 1 else ''} |")
    return "\n".join(lines)


def report_text(figures, goals, row_limits, corners, unmet, extreme=None, spec=None, derived=None, window=None,
                plan=None, requirement=None, offsets=None, source=None, devices=None, least=LEAST):
    spec = row_limits if spec is None else spec
    derived = {} if derived is None else derived
    cell = requirement.cell if requirement else default_cell()
    lines = [f"# {CELL_TITLES[cell]} sizing prediction", "",
             f"Written by `{GENERATOR}` from the gm/ID tables"
             + (f" and `{source['requirement']}` (load {source['cload_pf']:g} pF, clock {source['clock_mhz']:g} MHz)"
                if source else "")
             + ". Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the "
             f"stricter of the specification's limit and the modulator study's least figure (`{shown(least)}`), "
             "with the margin.", ""]
    lines += ["| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |", "|---|---|---|---|---|---|"]
    for row, (name, sense) in ROWS.items():
        values = figures[name][:, 0]
        index = int(np.nanargmin(values) if sense == "min" else np.nanargmax(values))
        bound = "at least" if sense == "min" else "at most"
        least = f"{derived[row]:.2f}" if row in derived else "-"
        lines.append(f"| {row} | {bound} {spec[row]:g} | {least} | {goals[row]:.2f} | {values[index]:.2f} | "
                     f"{corners[index].name} |")
    headroom = figures["headroom_v"][:, 0]
    index = int(np.argmin(headroom))
    lines.append(f"| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | {headroom[index] * 1e3:.0f} mV | "
                 f"{corners[index].name} |")
    lines += [""] + plan_text(plan, requirement)
    lines += [f"Unmet rows: {', '.join(unmet) if unmet else 'none'}.", "",
              f"Corners with the least margin kept: {', '.join(worst_corners(figures, goals, row_limits, corners))}.",
              ""]
    lines += ["## Every corner", "", "| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | "
              "SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for index, corner in enumerate(corners):
        row = [figures[name][index, 0] for name in ("gain_db", "gain_low_db", "gain_high_db", "ugbw_mhz", "pm_deg",
                                                      "sr_rise_vus", "sr_fall_vus", "idd_ua", "vos_mv", "sigma_mv")]
        lines.append(f"| {corner.name} | " + " | ".join(f"{value:.2f}" for value in row)
                     + f" | {figures['headroom_v'][index, 0] * 1e3:.0f} | {figures['vcm_v'][index, 0]:.3f} |")
    if devices:
        lines += ["", "## Devices", "", "Finger by finger, as `sizing.toml` gives them.", "", devices]
    if window:
        lines += ["", "## Input common-mode window", "", window]
    if extreme:
        lines += ["", "## Fingers and the nf form at an extreme corner", "", extreme]
    if offsets:
        lines += ["", "## Offset sigma factors", "", offsets]
    return "\n".join(lines) + "\n"


def finger_effect(tables, corners, candidate, requirement, levels):
    """Drain currents at the corner of the largest spread, finger by finger and as an nf form."""
    index = next(index for index, corner in enumerate(corners)
                 if corner.process == "sf" and corner.temp < 0 and corner.vdd < 1.5)
    corner = corners[index]
    table = tables[corner_key(corner.process, corner.temp)]
    circuit = Circuit(table, corner.vdd, candidate, requirement, levels[index])
    lines = [f"At {corner.name}, the drain current of each current source at the bias point of the sizing, "
             "modelled finger by finger as Magic extracts it, and read again as one instance of the total "
             "width with nf fingers, which the kit's corner models shift by another vth0:", "",
             "| Device | Fingers | Finger by finger uA | nf form uA | Difference |", "|---|---|---|---|---|"]
    for name in ("M5", "M7", "M10"):
        kind, length, count = DEVICES[name]
        vgs, vds = circuit.bias[name]
        whole = table.device(kind, candidate[length], candidate[count], nf_form=True)
        current_whole = table.lookup(whole, ("id",), vgs, vds)["id"] * candidate[count]
        current = circuit.op[name]["id"]
        lines.append(f"| {name} | {int(candidate[count][0])} | {current[0] * 1e6:.3f} | "
                     f"{current_whole[0] * 1e6:.3f} | {100 * (current_whole[0] / current[0] - 1):+.1f}% |")
    return "\n".join(lines)


def best_round(rounds):
    """The round, a tuple that starts (margin, round number), whose level keeps the most margin inside its
    windows, the later round on a tie."""
    if not rounds:
        raise SizerError("no reference round was run")
    return max(rounds, key=lambda kept: (kept[0], kept[1]))


def size(requirement_path=REQUIREMENT, tables_dir=TABLES, out=SIZING, report=REPORT, log=print, least=LEAST,
         parallel=None):
    requirement, study = check_requirement(requirement_path)
    clock_mhz = study.loop.sample_rate / 1e6
    row_limits = limits(least=least, cell=requirement.cell)
    corners = corners_from_limits(signoff_files(requirement.cell)[0])
    tables = load_tables(corners, tables_dir)

    # Simulate every level candidate of the reference once
    bias = bias_devices(shapes(requirement.grid))
    log(f"reference: {len(reference.candidates())} level candidates at {len(corners)} corners")
    simulated = reference.simulate(corners, bias, requirement.grid.ibias, parallel, requirement.wiring["bda"])

    # Size the amplifier with the default level, move the level to the middle of its windows, and size
    # again, until the level stays or the rounds run out. The round whose level keeps farthest inside
    # its own sizing's windows is kept, the later one on a tie, because the windows move with the sizing
    # and the level can swing between rounds.
    options = simulated.candidates
    pick = options.index(reference.DEFAULT)
    rounds = []
    for round_number in range(1, REFERENCE_ROUNDS + 1):
        levels = list(zip(simulated.vcm[:, pick], simulated.idd[:, pick],
                          [simulated.pin(index, pick) for index in range(len(corners))]))
        log(f"reference round {round_number}: level candidate {options[pick]}")
        candidate, figures, unmet, plan = search(tables, corners, requirement, row_limits, levels, log)
        windows = windows_of(tables, corners, candidate, requirement, levels)
        margin = float(reference.margins(simulated.vcm[:, [pick]], windows)[0])
        rounds.append((margin, round_number, pick, levels, candidate, figures, unmet, plan))
        best, most = reference.choose(simulated.vcm, windows)
        log(f"reference round {round_number}: {options[pick]} keeps {margin * 1e3:.1f} mV inside every window, "
            f"{options[best]} would keep {most * 1e3:.1f} mV")
        if best == pick or most <= margin:
            break
        pick = best
    margin, round_number, pick, levels, candidate, figures, unmet, plan = best_round(rounds)
    log(f"reference: keeping round {round_number}, whose level {options[pick]} keeps {margin * 1e3:.1f} mV "
        "inside every window")
    goals = plan.goals
    sizing = sizing_text(candidate, requirement, unmet, reference.sizes(options[pick]), corners, levels, clock_mhz)
    extreme = finger_effect(tables, corners, candidate, requirement, levels)
    window = window_text(tables, corners, candidate, requirement, levels)
    try:
        offsets = factor_table(factors_path(requirement.cell))
    except FactorError as error:
        raise SizerError(str(error)) from error
    source = {"requirement": shown(requirement_path), "cload_pf": requirement.cload * 1e12, "clock_mhz": clock_mhz}
    text = report_text(figures, goals, row_limits, corners, unmet, extreme, spec_limits(cell=requirement.cell),
                       modulator_limits(least), window, plan, requirement, offsets, source, device_text(candidate),
                       least)

    # Stage both files under build and move them once both texts are made
    BUILD.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix="size-", dir=BUILD))
    for index, (path, content) in enumerate(((out, sizing), (report, text))):
        (staging / str(index)).write_text(content)
    for index, path in enumerate((out, report)):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        shutil.move(staging / str(index), path)
    staging.rmdir()
    log(f"wrote {out}")
    log(f"wrote {report}")
    return candidate, figures, unmet


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer size")
    parser.add_argument("--requirement", default=REQUIREMENT)
    parser.add_argument("--tables", default=TABLES)
    parser.add_argument("--out", default=None, help="sizing file (default: the requirement's output folder)")
    parser.add_argument("--report", default=None, help="prediction report (default: beside the sizing's folder)")
    parser.add_argument("--least", default=None,
                        help="least op-amp figures of the modulator study (default: the requirement's output folder)")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs in parallel")
    args = parser.parse_args(argv)
    try:
        folder = outputs(args.requirement)
        size(args.requirement, args.tables, args.out or folder / SIZING.name, args.report or folder / REPORT.name,
             least=args.least or folder / LEAST.name, parallel=args.jobs)
    except (RequirementError, SizerError, TableError, SpiceError, SizingError, PredictionError,
            reference.ReferenceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
