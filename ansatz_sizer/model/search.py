"""Least op-amp figures for the modulator"""

import argparse
import math
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD, ROOT
from ..requirement import (HELD, INTEGRATORS, PARAMETERS, REQUIREMENT, SECOND, RequirementError, default_cell,
                           load_requirement, outputs, read_section)
from .loop import Amplifier, Loop, ModelError, check_amplifier, modulate
from .spectrum import analyse, bits

LEAST = ROOT / "designs" / default_cell() / "least_opamp.toml"
PLOTS = BUILD / "model"
GENERATOR = "ansatz-sizer model"

# Default requirement of each integrator
REQUIREMENTS = {"first": REQUIREMENT, "second": SECOND}
# Rows of a locked specification that bound the op-amp figures of the model
LIMIT_ROWS = ("gain", "slew_rise", "slew_fall", "unity_gain_bandwidth")


@dataclass(frozen=True)
class Study:
    loop: Loop
    reference: Amplifier
    target_db: float
    steps_per_decade: int
    decades: int
    passes: int
    order: tuple
    sky130_full_scale: float
    source: Path
    amplitude_offsets_db: tuple
    integrator: str
    held: Amplifier
    held_table: str | None
    cell: str

    @property
    def slew_scale(self):
        return self.sky130_full_scale / self.loop.full_scale

    def pair(self, amplifier):
        """First and second op-amp of the loop with the searched one at amplifier."""
        return (amplifier, self.held) if self.integrator == "first" else (self.held, amplifier)

    @property
    def amplitudes(self):
        """Input amplitudes a point is judged at, in volts."""
        return self.loop.amplitude_v * 10 ** (np.array(self.amplitude_offsets_db) / 20)


def lab_amplifier(figures, slew_scale):
    """Op-amp in the lab's loop from gain in dB, slew rate in the sky130 loop's V/us and GBW in MHz."""
    return Amplifier(10 ** (figures["gain_db"] / 20), figures["slew_vus"] / slew_scale * 1e6,
                     figures["gbw_mhz"] * 1e6)


def study_of(requirement):
    """The modulator study of a requirement that load_requirement has read and checked."""
    path, modulator = requirement.source, requirement.modulator
    try:
        loop = Loop(modulator.sample_rate_mhz * 1e6, modulator.samples, modulator.tone_khz * 1e3,
                    modulator.amplitude_v, modulator.band_khz * 1e3, modulator.full_scale_v, modulator.ki1,
                    modulator.ki2, modulator.kff, modulator.time_constant == "feedback")
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error
    reference = modulator.reference
    amplifier = Amplifier(reference["gain"], reference["slew"] * 1e6, reference["gbw"] * 1e6)
    check_amplifier(amplifier)
    slew_scale = modulator.sky130_full_scale_v / loop.full_scale
    held = amplifier if modulator.held is None else lab_amplifier(modulator.held, slew_scale)
    return Study(loop, amplifier, modulator.sqndr_min_db, modulator.steps_per_decade, modulator.decades,
                 modulator.passes, modulator.order, modulator.sky130_full_scale_v, path,
                 modulator.amplitude_offsets_db, modulator.integrator, held, modulator.held_table, requirement.cell)


def load_study(path=REQUIREMENT):
    """Read and check the whole requirement, and build the loop of its modulator study."""
    try:
        requirement = load_requirement(path)
    except RequirementError as error:
        raise ModelError(str(error)) from error
    return study_of(requirement)


def check_model(path, integrator=None):
    """The modulator study of a requirement, checked whole before anything runs. integrator, when given, must
    be the one the requirement searches."""
    study = load_study(path)
    if integrator is not None and study.integrator != integrator:
        raise ModelError(f"{path}: [modulator.search] integrator is {study.integrator!r}, but the "
                         f"{integrator} integrator was asked for")
    return study


def grid(top, steps_per_decade, decades):
    """Fixed logarithmic grid, from its top downward."""
    return top * 10.0 ** (-np.arange(steps_per_decade * decades + 1) / steps_per_decade)


def least_index(passed):
    """Lowest point of a downward scan above which every point passes, -1 when the first point fails."""
    failed = np.flatnonzero(~np.asarray(passed, dtype=bool))
    return int(failed[0]) - 1 if failed.size else len(passed) - 1


@dataclass
class Scan:
    name: str
    values: np.ndarray
    sqndr_db: np.ndarray
    least: int


@dataclass
class Result:
    point: dict
    sqndr_db: float
    scans: list = field(default_factory=list)
    converged: bool = False
    evaluations: int = 0
    seconds: float = 0.0


class Scanner:
    """Downward scans of grid columns, a decade of points to one call of the model."""

    def __init__(self, evaluate, target_db, steps_per_decade, result, log=print):
        self.evaluate, self.target_db, self.chunk = evaluate, target_db, steps_per_decade
        self.result, self.log = result, log

    def scan(self, name, column, first, point_of):
        """Index of the point before the first miss below index first. point_of maps column values to a batch."""
        values, sqndr = [], []
        chunk = first
        while chunk < len(column):
            stop = min(chunk + self.chunk, len(column))
            figures = np.asarray(self.evaluate(**point_of(column[chunk:stop])), dtype=float)
            if figures.shape != (stop - chunk,) or np.any(np.isnan(figures)):
                raise ModelError(f"scan of {name}: the model returned {figures.shape} figures or a NaN")
            values += list(column[chunk:stop])
            sqndr += list(figures)
            self.result.evaluations += stop - chunk
            if np.any(figures < self.target_db):
                break
            chunk = stop
        least = least_index(np.array(sqndr) >= self.target_db)
        self.result.scans.append(Scan(name, np.array(values), np.array(sqndr), least))
        if least < 0:
            raise ModelError(f"scan of {name}: its first point ({values[0]:.4g}) gives {sqndr[0]:.2f} dB, "
                             f"below {self.target_db:g} dB")
        self.log(f"{name:6s} least {values[least]:.4g} at {sqndr[least]:.2f} dB"
                 + (f", next point {values[least + 1]:.4g} gives {sqndr[least + 1]:.2f} dB"
                    if least + 1 < len(values) else ", the grid's floor"))
        return first + least


def held(name, fixed):
    """Batch builder for a scan of one parameter with the others held at fixed values."""
    def point_of(values):
        point = {other: np.full(len(values), fixed[other]) for other in PARAMETERS if other != name}
        point[name] = values
        return point
    return point_of


def search(evaluate, reference, target_db, steps_per_decade, decades, passes, order=PARAMETERS, log=print):
    """Least figures on the grid. evaluate maps arrays of gain, slew and gbw to SQNDR in dB."""
    start = time.process_time()
    columns = {name: grid(float(getattr(reference, name)), steps_per_decade, decades) for name in PARAMETERS}
    result = Result({}, math.nan)
    scanner = Scanner(evaluate, target_db, steps_per_decade, result, log)

    def point_of(index):
        return {name: columns[name][index[name]] for name in PARAMETERS}

    # Scan the three together along one scale factor from the reference point
    least = scanner.scan("scale", grid(1.0, steps_per_decade, decades), 0,
                         lambda scale: {name: columns[name][0] * scale for name in PARAMETERS})
    index = dict.fromkeys(PARAMETERS, least)

    # Scan each alone from where it stands, the others held, until nothing changes
    for _ in range(passes):
        changed = False
        for name in order:
            least = scanner.scan(name, columns[name], index[name], held(name, point_of(index)))
            changed |= least != index[name]
            index[name] = least
        if not changed:
            result.converged = True
            break

    result.point = {name: float(value) for name, value in point_of(index).items()}
    last = result.scans[-1]
    result.sqndr_db = float(last.sqndr_db[last.least])
    result.seconds = time.process_time() - start
    return result


def alone(evaluate, reference, target_db, steps_per_decade, decades, log=print):
    """Least figure of each parameter with the other two ideal, the naive answer, for comparison."""
    result = Result({}, math.nan)
    scanner = Scanner(evaluate, target_db, steps_per_decade, result, log)
    ideal = dict.fromkeys(PARAMETERS, math.inf)
    for name in PARAMETERS:
        column = grid(float(getattr(reference, name)), steps_per_decade, decades)
        result.point[name] = float(column[scanner.scan(f"{name}*", column, 0, held(name, ideal))])
    result.sqndr_db = float(np.asarray(evaluate(**{name: np.array([result.point[name]]) for name in PARAMETERS}))[0])
    return result


def amplitude_figures(study, gain, slew, gbw):
    """SQNDR of each op-amp point at each amplitude of the set, one row a point, from one run of the model.

    The searched integrator's op-amp is the one given, the other stays at its held figures.
    """
    gain, slew, gbw = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                            for value in (gain, slew, gbw)))
    amplitudes = study.amplitudes
    count = len(amplitudes)
    searched = Amplifier(*(np.repeat(value.ravel(), count) for value in (gain, slew, gbw)))
    stream = modulate(study.loop, *study.pair(searched), np.tile(amplitudes, gain.size))
    return analyse(study.loop, stream).sqndr_db.reshape(gain.size, count)


def sky130_figures(study, gain_db, slew_vus, gbw_mhz):
    """SQNDR of each op-amp point at each amplitude of the set, one row a point, with the searched op-amp given
    in the sky130 loop's units as least_opamp.toml and the locked limits give them."""
    gain_db, slew_vus, gbw_mhz = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                                       for value in (gain_db, slew_vus, gbw_mhz)))
    amplifier = lab_amplifier({"gain_db": gain_db, "slew_vus": slew_vus, "gbw_mhz": gbw_mhz}, study.slew_scale)
    return amplitude_figures(study, amplifier.gain, amplifier.slew, amplifier.gbw)


def least_over_set(figures):
    """Least SQNDR of each row over the amplitude set; a NaN anywhere in a row stays NaN."""
    return np.min(np.asarray(figures, dtype=float), axis=-1)


def evaluator(study):
    """Least SQNDR over the amplitude set, for each op-amp point of a batch."""
    def evaluate(gain, slew, gbw):
        return least_over_set(amplitude_figures(study, gain, slew, gbw))
    return evaluate


def sky130(point, study):
    return {"gain_db": 20 * math.log10(point["gain"]), "slew_vus": point["slew"] * study.slew_scale / 1e6,
            "gbw_mhz": point["gbw"] / 1e6}


def locked_limits(cell, folder=ROOT / "signoff"):
    """Least gain, slew rate and GBW of a cell's locked specification, in the sky130 loop's units. The slew
    rate is the lower of the two edges' limits."""
    path = Path(folder) / f"{cell}.limits.toml"
    try:
        rows = tomllib.loads(path.read_text()).get("spec")
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the locked limits from {path}: {error}") from error
    found = {}
    for row in rows if isinstance(rows, list) else []:
        name = row.get("name") if isinstance(row, dict) else None
        if name in LIMIT_ROWS:
            value = row.get("min")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ModelError(f"{path}: row {name} has no positive min, but {value!r}")
            found[name] = float(value)
    missing = [name for name in LIMIT_ROWS if name not in found]
    if missing:
        raise ModelError(f"{path}: no row {', '.join(missing)}")
    return {"gain_db": found["gain"], "slew_vus": min(found["slew_rise"], found["slew_fall"]),
            "gbw_mhz": found["unity_gain_bandwidth"]}


def table_text(result, study, naive):
    lab = result.point
    scaled = sky130(lab, study)
    lines = ["| Figure | Each alone, the others ideal | Least together, lab loop (2 V full scale) | "
             "Least together, sky130 loop (0.3 V full scale) |", "|---|---|---|---|",
             f"| gain | {naive.point['gain']:.4g} V/V | {lab['gain']:.4g} V/V ({scaled['gain_db']:.1f} dB) | "
             f"{scaled['gain_db']:.1f} dB |",
             f"| slew rate | {naive.point['slew'] / 1e6:.4g} V/us | {lab['slew'] / 1e6:.4g} V/us | "
             f"{scaled['slew_vus']:.4g} V/us |",
             f"| GBW | {naive.point['gbw'] / 1e6:.4g} MHz | {lab['gbw'] / 1e6:.4g} MHz | {scaled['gbw_mhz']:.4g} MHz |",
             f"| SQNDR of the three together | {naive.sqndr_db:.2f} dB | {result.sqndr_db:.2f} dB "
             f"({bits(result.sqndr_db):.2f} bits) | the same |"]
    return "\n".join(lines)


def tone_text(loop):
    return (f"tone {loop.coherent_tone / 1e3:g} kHz (bin {loop.tone_bin} of {loop.samples} samples at "
            f"{loop.sample_rate / 1e6:g} MHz, {loop.tone / 1e3:g} kHz asked)")


def amplitude_text(study):
    offsets = ", ".join(f"{value:+g}" for value in study.amplitude_offsets_db)
    volts = ", ".join(f"{value:.4g}" for value in study.amplitudes)
    return f"amplitudes {volts} V ({study.loop.amplitude_v:g} V {offsets} dB)"


def least_text(result, study, reference_db):
    source = study.source.resolve()
    source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    scaled = sky130(result.point, study)
    lines = [f"# Generated by {GENERATOR} (ansatz_sizer/model/search.py) from {source}. Do not edit.",
             f"# Input {tone_text(study.loop)}, at the {amplitude_text(study)}."]
    if study.held_table:
        text = held_text(study)
        lines.append(f"# {text[0].upper()}{text[1:]}.")
    lines += ["# Every SQNDR here is the least over those amplitudes, as in every scan of the search and in the",
              "# scans of each figure alone with the others ideal.",
              f"# SQNDR at the reference point {reference_db:.2f} dB, of the least figures together "
              f"{result.sqndr_db:.2f} dB, target {study.target_db:g} dB.",
              f"# {len(result.scans)} scans, {'converged' if result.converged else 'still changing at the last pass'}.",
              "", f"# {study.integrator.capitalize()} integrator's op-amp in the lab's loop", "[lab]",
             f"gain = {result.point['gain']!r}", f"slew_vus = {result.point['slew'] / 1e6!r}",
             f"gbw_mhz = {result.point['gbw'] / 1e6!r}", f"sqndr_db = {result.sqndr_db:.4f}", "",
             "# The same, scaled to the sky130 loop", "[sky130]",
             f"gain_db = {scaled['gain_db']:.4f}", f"slew_vus = {scaled['slew_vus']:.4f}",
             f"gbw_mhz = {scaled['gbw_mhz']:.4f}"]
    return "\n".join(lines) + "\n"


def held_text(study):
    other = next(name for name in INTEGRATORS if name != study.integrator)
    scaled = sky130({name: getattr(study.held, name) for name in PARAMETERS}, study)
    return (f"{other} integrator's op-amp held at {scaled['gain_db']:.4g} dB, {scaled['slew_vus']:.4g} V/us "
            f"and {scaled['gbw_mhz']:.4g} MHz in the sky130 loop ([{study.held_table}]), {study.held.gain:.4g} V/V, "
            f"{study.held.slew / 1e6:.4g} V/us and {study.held.gbw / 1e6:.4g} MHz in the lab's loop")


def read_least(path=LEAST, section="sky130", keys=("gain_db", "slew_vus", "gbw_mhz"), others=()):
    """One table of the least figures, by default the sky130 loop's for the sizer."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the least op-amp figures from {path}: {error}") from error
    try:
        values = read_section(data, section, keys, path, others)
    except RequirementError as error:
        raise ModelError(str(error)) from error
    if not values["slew_vus"] > 0 or not values["gbw_mhz"] > 0:
        raise ModelError(f"{path}: the least slew rate and GBW must be positive")
    return values


# Relative spread allowed between two writings of a lab-loop figure. The grid points come from numpy's
# power and log, whose last bit can differ between CPUs that take different SIMD paths.
LAB_TOLERANCE = 1e-12


def least_differences(committed, written, tolerance=LAB_TOLERANCE):
    """Lines in which two least-figure files disagree: the [lab] figures beyond the relative tolerance, every
    other line in full. Raises ModelError when either text is not such a file."""
    tables = []
    for name, text in (("committed", committed), ("written", written)):
        try:
            tables.append(tomllib.loads(text))
        except tomllib.TOMLDecodeError as error:
            raise ModelError(f"the {name} least figures do not parse: {error}") from error
        if not isinstance(tables[-1].get("lab"), dict) or not tables[-1]["lab"]:
            raise ModelError(f"the {name} least figures have no [lab] table")
    first, second = tables
    differences = []

    # Compare the lab figures by value
    for key in sorted(set(first["lab"]) | set(second["lab"])):
        old, new = first["lab"].get(key), second["lab"].get(key)
        numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (old, new))
        if not numbers or not math.isclose(old, new, rel_tol=tolerance, abs_tol=0.0):
            differences.append(f"[lab] {key}: {old!r} committed, {new!r} written")

    # Compare every other line as text
    def other_lines(text):
        lines, section = [], None
        for line in text.splitlines():
            if line.startswith("["):
                section = line.strip()
            elif section == "[lab]" and "=" in line:
                continue
            lines.append(line)
        return lines

    old_lines, new_lines = other_lines(committed), other_lines(written)
    if len(old_lines) != len(new_lines):
        differences.append(f"{len(old_lines)} other lines committed, {len(new_lines)} written")
    differences += [f"committed {old!r}, written {new!r}" for old, new in zip(old_lines, new_lines) if old != new]
    return differences


def figures_text(figures):
    return ", ".join(f"{value:.2f}" for value in figures) + f" dB, least {least_over_set(figures):.2f} dB"


def side_figures(study, limits):
    """Figures that do not depend on the search: the reference point, each figure alone with the others ideal
    and the locked limits. The log is kept and returned, so that it prints in the same order from a worker."""
    lines = []
    start = time.process_time()
    reference = amplitude_figures(study, study.reference.gain, study.reference.slew, study.reference.gbw)[0]
    single = time.process_time() - start
    lines.append(f"reference point, the {study.integrator} integrator's op-amp at {study.reference.gain:g}, "
                 f"{study.reference.slew / 1e6:g} V/us, {study.reference.gbw / 1e6:g} MHz: {figures_text(reference)} "
                 f"({bits(least_over_set(reference)):.2f} bits), the set in one evaluation of {single:.2f} s of CPU")
    lines.append("each parameter alone, the others ideal:")
    naive = alone(evaluator(study), study.reference, study.target_db, study.steps_per_decade, study.decades,
                  lines.append)
    locked = lab_amplifier(limits, study.slew_scale)
    at_limits = amplitude_figures(study, locked.gain, locked.slew, locked.gbw)[0]
    return float(least_over_set(reference)), naive, at_limits, lines


def study_main(study, out, plots, log=print, jobs=1):
    """Search the least figures and write them to out. With two jobs or more the figures that do not depend on
    the search are made in a worker meanwhile; the figures and the log are the same either way."""
    start, wall = time.process_time(), time.perf_counter()
    limits = locked_limits(study.cell)
    log(f"{tone_text(study.loop)}, {amplitude_text(study)}")
    log(f"searching the {study.integrator} integrator's op-amp"
        + (f"; {held_text(study)}" if study.held_table else ", the other at the reference point"))
    if jobs > 1:
        with ProcessPoolExecutor(1) as pool:
            side = pool.submit(side_figures, study, limits)
            result = search(evaluator(study), study.reference, study.target_db, study.steps_per_decade,
                            study.decades, study.passes, study.order, log)
            reference, naive, at_limits, lines = side.result()
    else:
        result = search(evaluator(study), study.reference, study.target_db, study.steps_per_decade, study.decades,
                        study.passes, study.order, log)
        reference, naive, at_limits, lines = side_figures(study, limits)
    for line in lines:
        log(line)
    least = amplitude_figures(study, result.point["gain"], result.point["slew"], result.point["gbw"])[0]
    log(f"least figures together: {figures_text(least)}")
    log(f"at the locked limits of {study.cell} ({limits['gain_db']:g} dB, {limits['slew_vus']:g} V/us, "
        f"{limits['gbw_mhz']:g} MHz in the sky130 loop): {figures_text(at_limits)}")
    log("")
    log(table_text(result, study, naive))
    log("")
    rate = result.evaluations / result.seconds if result.seconds > 0 else math.inf
    log(f"search: {result.evaluations} model evaluations in {len(result.scans)} scans, {result.seconds:.1f} s of CPU, "
        f"{rate:.1f} evaluations a second in batches of up to {study.steps_per_decade} points at "
        f"{len(study.amplitudes)} amplitude{'s' if len(study.amplitudes) > 1 else ''} each; the scans with the "
        f"others ideal made {naive.evaluations} more")
    # Stage the file under build, draw the plots, and only then move the file into place whole
    staged = BUILD / "model" / f"{study.cell}_{Path(out).name}.staged"
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(least_text(result, study, reference))
    if plots:
        from .plots import write_plots
        for path in write_plots(study, result, Path(plots)):
            log(f"wrote {path}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    staged.replace(out)
    log(f"wrote {out}")
    # Count wall time with a worker, because this process's CPU time leaves the worker's out
    log(f"model step: {time.process_time() - start:.1f} s of CPU" if jobs < 2
        else f"model step: {time.perf_counter() - wall:.1f} s, with a worker for the figures outside the search")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer model")
    parser.add_argument("--integrator", choices=INTEGRATORS, default=None,
                        help="integrator whose op-amp is searched (default: the one the requirement names)")
    parser.add_argument("--requirement", default=None,
                        help="requirement file (default: requirements/first_integrator.toml, or "
                             "requirements/second_integrator.toml with --integrator second)")
    parser.add_argument("--out", default=None, help="least figures (default: the requirement's output folder)")
    parser.add_argument("--plots", default=None,
                        help="folder for the PSD and amplitude plots (default: build/model/, and build/model/CELL/ "
                             "for the second integrator)")
    parser.add_argument("--no-plots", action="store_true")
    parser.add_argument("-j", "--jobs", type=int, default=1,
                        help="processes (default: 1); with 2 or more the figures outside the search are made in a "
                             "worker meanwhile, and no figure changes")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"error: -j must be 1 or more, not {args.jobs}", file=sys.stderr)
        return 2
    requirement = args.requirement or REQUIREMENTS[args.integrator or "first"]

    # Check the whole requirement before anything runs
    try:
        study = check_model(requirement, args.integrator)
        out = args.out or outputs(requirement, study.cell) / LEAST.name
    except (ModelError, RequirementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    plots = args.plots or (PLOTS if study.integrator == "first" else PLOTS / study.cell)
    try:
        study_main(study, out, None if args.no_plots else plots, jobs=args.jobs)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
