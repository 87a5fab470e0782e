"""Least op-amp figures for the modulator"""

import argparse
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import BUILD, ROOT
from ..prediction import REQUIREMENT, RequirementError, read_requirement, read_section
from ..topology import CELL
from .loop import Amplifier, Loop, ModelError, check_amplifier, modulate
from .spectrum import analyse, bits

LEAST = ROOT / "designs" / CELL / "least_opamp.toml"
PLOTS = BUILD / "model"
GENERATOR = "ansatz-sizer model"
PARAMETERS = ("gain", "slew", "gbw")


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

    @property
    def slew_scale(self):
        return self.sky130_full_scale / self.loop.full_scale

    @property
    def amplitudes(self):
        """Input amplitudes a point is judged at, in volts."""
        return self.loop.amplitude_v * 10 ** (np.array(self.amplitude_offsets_db) / 20)


def whole_number(table, key, path, name):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ModelError(f"{path}: [{name}] {key} must be a whole number of at least 1, not {value!r}")
    return value


def amplitude_offsets(table, path, amplitude, full_scale):
    """Offsets of the amplitude set in dB, checked whole."""
    value = table.get("amplitude_offsets_db")
    name = f"{path}: [modulator] amplitude_offsets_db"
    if not isinstance(value, list) or not value:
        raise ModelError(f"{name} must be a non-empty list of offsets in dB, not {value!r}")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ModelError(f"{name} holds {item!r}, which is not a finite number")
    repeated = sorted({item for item in value if value.count(item) > 1})
    if repeated:
        raise ModelError(f"{name} holds {', '.join(f'{item:g}' for item in repeated)} more than once")
    largest = amplitude * 10 ** (max(value) / 20)
    if not largest < full_scale:
        raise ModelError(f"{name} takes the amplitude to {largest:.4g} V, which is not below the full scale "
                         f"({full_scale:g} V)")
    return tuple(float(item) for item in value)


def load_study(path=REQUIREMENT):
    path = Path(path)
    try:
        data = read_requirement(path)
        modulator = read_section(data, "modulator", ("sample_rate_mhz", "tone_khz", "amplitude_v", "band_khz",
                                                     "full_scale_v", "ki1", "ki2", "kff", "sqndr_min_db"),
                                 path, others=("samples", "time_constant", "amplitude_offsets_db"))
        # Slew rate in V/us and GBW in MHz
        reference = read_section(data, "modulator.reference", PARAMETERS, path)
        search = read_section(data, "modulator.search", (), path,
                              others=("steps_per_decade", "decades", "passes", "order"))
        sky130 = read_section(data, "modulator.sky130", ("full_scale_v",), path)
    except RequirementError as error:
        raise ModelError(str(error)) from error
    table = data["modulator"]
    samples = whole_number(table, "samples", path, "modulator")
    time_constant = table.get("time_constant")
    if time_constant not in ("feedback", "lab"):
        raise ModelError(f"{path}: [modulator] time_constant must be 'feedback' or 'lab', not {time_constant!r}")
    if not modulator["amplitude_v"] > 0:
        raise ModelError(f"{path}: [modulator] amplitude_v must be positive")
    try:
        loop = Loop(modulator["sample_rate_mhz"] * 1e6, samples, modulator["tone_khz"] * 1e3,
                    modulator["amplitude_v"], modulator["band_khz"] * 1e3, modulator["full_scale_v"],
                    modulator["ki1"], modulator["ki2"], modulator["kff"], time_constant == "feedback")
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error
    offsets = amplitude_offsets(table, path, loop.amplitude_v, loop.full_scale)
    amplifier = Amplifier(reference["gain"], reference["slew"] * 1e6, reference["gbw"] * 1e6)
    check_amplifier(amplifier)
    if not sky130["full_scale_v"] > 0:
        raise ModelError(f"{path}: [modulator.sky130] full_scale_v must be positive")
    counts = [whole_number(table["search"], key, path, "modulator.search")
              for key in ("steps_per_decade", "decades", "passes")]
    order = table["search"].get("order")
    if not isinstance(order, list) or sorted(order) != sorted(PARAMETERS):
        raise ModelError(f"{path}: [modulator.search] order must name each of {', '.join(PARAMETERS)} once")
    return Study(loop, amplifier, modulator["sqndr_min_db"], *counts, tuple(order), sky130["full_scale_v"], path,
                 offsets)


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

    The first integrator's op-amp is the one given, the second stays at the reference point.
    """
    gain, slew, gbw = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                            for value in (gain, slew, gbw)))
    amplitudes = study.amplitudes
    count = len(amplitudes)
    first = Amplifier(*(np.repeat(value.ravel(), count) for value in (gain, slew, gbw)))
    stream = modulate(study.loop, first, study.reference, np.tile(amplitudes, gain.size))
    return analyse(study.loop, stream).sqndr_db.reshape(gain.size, count)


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
             f"# Input {tone_text(study.loop)}, at the {amplitude_text(study)}.",
             "# Every SQNDR here is the least over those amplitudes, as in every scan of the search and in the",
             "# scans of each figure alone with the others ideal.",
             f"# SQNDR at the reference point {reference_db:.2f} dB, of the least figures together "
             f"{result.sqndr_db:.2f} dB, target {study.target_db:g} dB.",
             f"# {len(result.scans)} scans, {'converged' if result.converged else 'still changing at the last pass'}.",
             "", "# First integrator's op-amp in the lab's loop", "[lab]",
             f"gain = {result.point['gain']!r}", f"slew_vus = {result.point['slew'] / 1e6!r}",
             f"gbw_mhz = {result.point['gbw'] / 1e6!r}", f"sqndr_db = {result.sqndr_db:.4f}", "",
             "# The same, scaled to the sky130 loop", "[sky130]",
             f"gain_db = {scaled['gain_db']:.4f}", f"slew_vus = {scaled['slew_vus']:.4f}",
             f"gbw_mhz = {scaled['gbw_mhz']:.4f}"]
    return "\n".join(lines) + "\n"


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


def figures_text(figures):
    return ", ".join(f"{value:.2f}" for value in figures) + f" dB, least {least_over_set(figures):.2f} dB"


def study_main(study, out, plots, log=print):
    start = time.process_time()
    log(f"{tone_text(study.loop)}, {amplitude_text(study)}")
    reference = amplitude_figures(study, study.reference.gain, study.reference.slew, study.reference.gbw)[0]
    single = time.process_time() - start
    log(f"reference point, both integrators at {study.reference.gain:g}, {study.reference.slew / 1e6:g} V/us, "
        f"{study.reference.gbw / 1e6:g} MHz: {figures_text(reference)} ({bits(least_over_set(reference)):.2f} "
        f"bits), the set in one evaluation of {single:.2f} s of CPU")
    reference = float(least_over_set(reference))
    result = search(evaluator(study), study.reference, study.target_db, study.steps_per_decade, study.decades,
                    study.passes, study.order, log)
    log("each parameter alone, the others ideal:")
    naive = alone(evaluator(study), study.reference, study.target_db, study.steps_per_decade, study.decades, log)
    least = amplitude_figures(study, result.point["gain"], result.point["slew"], result.point["gbw"])[0]
    log(f"least figures together: {figures_text(least)}")
    log("")
    log(table_text(result, study, naive))
    log("")
    rate = result.evaluations / result.seconds if result.seconds > 0 else math.inf
    log(f"search: {result.evaluations} model evaluations in {len(result.scans)} scans, {result.seconds:.1f} s of CPU, "
        f"{rate:.1f} evaluations a second in batches of up to {study.steps_per_decade} points at "
        f"{len(study.amplitudes)} amplitude{'s' if len(study.amplitudes) > 1 else ''} each; the scans with the "
        f"others ideal made {naive.evaluations} more")
    # Stage the file under build and move it into place whole
    staged = BUILD / "model" / f"{Path(out).name}.staged"
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(least_text(result, study, reference))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    staged.replace(out)
    log(f"wrote {out}")
    if plots:
        from .plots import write_plots
        for path in write_plots(study, result, Path(plots)):
            log(f"wrote {path}")
    log(f"model step: {time.process_time() - start:.1f} s of CPU")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer model")
    parser.add_argument("--requirement", default=REQUIREMENT)
    parser.add_argument("--out", default=None, help="least figures (default: the requirement's output folder)")
    parser.add_argument("--plots", default=PLOTS, help="folder for the PSD and amplitude plots")
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args(argv)
    from ..requirement import check, outputs

    # Check the whole requirement, the sizer's tables too, before anything runs
    try:
        _, study = check(args.requirement)
    except RequirementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        study_main(study, args.out or outputs(args.requirement) / LEAST.name, None if args.no_plots else args.plots)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
