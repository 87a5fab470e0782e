"""XSPICE build of the modulator loop"""

import argparse
import math
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import BUILD, ROOT
from ..requirement import REQUIREMENT
from ..spice import LIMITS, SpiceError, run_many, spice_number
from .loop import Amplifier, ModelError, Trajectory, check_amplifier, trajectory
from .search import LEAST, load_study, read_least
from .spectrum import analyse, bits

FOLDER = BUILD / "model"
GENERATOR = "ansatz-sizer xspice"
BITS = "bits.txt"
TRACE = "trace.txt"
PHASES = "phases.txt"

# Locked limits of the second integrator's OTA
SECOND_LIMITS = ROOT / "signoff" / "relaxed_ota.limits.toml"

# Source resistances of the vcm study, in ohms
RESISTANCES = (100.0, 300.0, 1e3, 3e3, 10e3, 15e3, 20e3, 30e3, 100e3)

# Largest difference of the least SQNDR over the amplitude set at which the two loops agree
AGREEMENT_DB = 3.0

# Bins below the band edge that a shorter run must keep
MINIMUM_BAND_BINS = 16

# Least figures are raised by this factor for the agreement check, off the slew cliff
LEAST_RAISE = 1.25


@dataclass(frozen=True)
class Capacitors:
    """Capacitors of the XSPICE loop in farads. The first sampling capacitor is the vcm_load testbench's 1 pF,
    so a source resistance on vcm sees the same charge per sample as in the sky130 loop."""
    sample1: float = 1e-12
    sample2: float = 0.7e-12
    summer: float = 0.1e-12

    def integrate1(self, loop):
        return self.sample1 / loop.ki1

    def integrate2(self, loop):
        return self.sample2 / loop.ki2


@dataclass(frozen=True)
class Switching:
    """Switch, gate and bridge figures of the XSPICE loop."""
    on_ohm: float = 100.0
    off_ohm: float = 1e12
    gate_delay: float = 0.5e-9
    edge: float = 0.2e-9
    dac_edge: float = 1e-9
    max_step: float = 2e-9


# Every macromodel has this compensation capacitor, so gm and the current limit follow from GBW and SR
COMPENSATION = 1e-12


@dataclass(frozen=True)
class Macromodel:
    """Single-pole op-amp: a transconductor with the output conductance 1 / ro, whose net current into cc
    at the internal node is limited to imax, and a unity buffer out."""
    gm: float
    imax: float
    ro: float
    cc: float = COMPENSATION

    @classmethod
    def of(cls, amplifier, cc=COMPENSATION):
        check_amplifier(amplifier)
        for name in ("gain", "slew", "gbw"):
            if not math.isfinite(getattr(amplifier, name)):
                raise ModelError(f"the XSPICE macromodel needs a finite {name}, not {getattr(amplifier, name)!r}")
        gm = 2 * math.pi * amplifier.gbw * cc
        return cls(gm, amplifier.slew * cc, amplifier.gain / gm, cc)


def macromodel_text(name, macromodel):
    number = spice_number
    return "\n".join([
        f".subckt {name} inp inn out quiet",
        f"bgm quiet internal i = max(-{number(macromodel.imax)}, min({number(macromodel.imax)}, "
        f"{number(macromodel.gm)} * (v(inp) - v(inn)) - v(internal, quiet) / {number(macromodel.ro)}))",
        f"cc internal quiet {number(macromodel.cc)}",
        "ebuffer out quiet internal quiet 1",
        f".ends {name}"])


@dataclass(frozen=True)
class Build:
    """One XSPICE run of the loop: its op-amps, the vcm source resistance (None for an ideal vcm) and the input."""
    first: Amplifier
    second: Amplifier
    resistance: float = None
    dc_input: float = None
    amplitude: float = None
    samples: int = None
    trace: bool = False
    phases: bool = False


def check_build(loop, build, capacitors, switching):
    Macromodel.of(build.first)
    Macromodel.of(build.second)
    if build.resistance is not None and not (isinstance(build.resistance, (int, float))
                                             and math.isfinite(build.resistance) and build.resistance > 0):
        raise ModelError(f"the vcm source resistance must be a positive number of ohms, not {build.resistance!r}")
    if build.dc_input is not None and not (isinstance(build.dc_input, (int, float))
                                           and abs(build.dc_input) < loop.full_scale):
        raise ModelError(f"the DC input must lie within the full scale, not {build.dc_input!r}")
    if build.amplitude is not None and not (isinstance(build.amplitude, (int, float))
                                            and 0 < build.amplitude < loop.full_scale):
        raise ModelError(f"the tone amplitude must lie between zero and the full scale, not {build.amplitude!r}")
    samples = loop.samples if build.samples is None else build.samples
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise ModelError(f"the sample count must be a whole number of at least 1, not {samples!r}")
    for group in (capacitors, switching):
        for name, value in vars(group).items():
            if not (isinstance(value, (int, float)) and value > 0 and math.isfinite(value)):
                raise ModelError(f"{name} must be a positive number, not {value!r}")
    if 4 * switching.gate_delay + switching.dac_edge >= 0.25 / loop.sample_rate:
        raise ModelError("the gate delays and the DAC edge take a quarter of the half period or more")
    return samples


def sampling_delay(capacitors, switching):
    """Time after the clock's rising edge whose input Cs1 holds. Its switches open one gate delay after the
    edge, and while closed Cs1 lags the input by the time constant of the two switches in series."""
    return switching.gate_delay - 2 * switching.on_ohm * capacitors.sample1


def phase_end_delay(switching):
    """Time after each clock edge at which the phase 2 switches start to turn on or off. Phase 2 follows the
    edge through two gates, and each op-amp's feedback changes only there, so these instants end its
    sampling and transfer phases."""
    return 2 * switching.gate_delay


def deck_text(loop, build, capacitors=Capacitors(), switching=Switching(), note=""):
    """Plain ngspice deck of the switched-capacitor loop."""
    samples = check_build(loop, build, capacitors, switching)
    number = spice_number
    period = 1 / loop.sample_rate
    fs = loop.full_scale

    # Write the output where each phase's switches open, and stop a quarter period after the last one
    start = phase_end_delay(switching)
    stop = (samples + 0.25) * period + start

    # Shift the sine so the sample Cs1 holds from the clock's rising edge, half a period in, is u[n]
    phase = -360 * loop.coherent_tone * (0.5 * period + sampling_delay(capacitors, switching))
    amplitude = loop.amplitude_v if build.amplitude is None else build.amplitude
    if build.dc_input is None:
        source = f"vin in 0 sin(0 {number(amplitude)} {number(loop.coherent_tone)} 0 0 {number(phase)})"
    else:
        source = f"vin in 0 dc {number(build.dc_input)}"
    if build.resistance is None:
        reference = "vvcm vcm 0 dc 0"
    else:
        reference = f"rvcm vcm 0 {number(build.resistance)}"

    first, second = Macromodel.of(build.first), Macromodel.of(build.second)
    if build.trace:
        write = f"wrdata {TRACE} v(dac) v(x1) v(x2) v(vcm) v(p1) v(p2)"
    elif build.phases:
        write = f"wrdata {PHASES} v(dac) v(x1) v(x2)"
    else:
        write = f"wrdata {BITS} v(dac)"
    step = period / 2 if build.phases else period
    lines = [
        "* second-order delta-sigma loop, XSPICE build of the lab's reference loop",
        f"* Generated by {GENERATOR} (ansatz_sizer/model/xspice.py). Do not edit.",
        f"* ki1 {loop.ki1:g}, ki2 {loop.ki2:g}, kff {loop.kff:g}, full scale {fs:g} V, clock {loop.sample_rate:g} Hz,"
        f" {samples} samples",
        f"* first op-amp {build.first.gain:.6g} V/V, {build.first.slew / 1e6:.6g} V/us,"
        f" {build.first.gbw / 1e6:.6g} MHz; second op-amp {build.second.gain:.6g} V/V, {build.second.slew / 1e6:.6g} V/us,"
        f" {build.second.gbw / 1e6:.6g} MHz",
        *(f"* {line}" for line in note.splitlines()),
        "",
        "* op-amp macromodels",
        macromodel_text("opamp1", first),
        macromodel_text("opamp2", second),
        "",
        "* clock and two non-overlapping phases, phase 1 while the clock is low",
        f".model clock d_osc(cntl_array=[0 1] freq_array=[{number(loop.sample_rate)} {number(loop.sample_rate)}]"
        f" duty_cycle=0.5 init_phase=0 rise_delay={number(switching.gate_delay)}"
        f" fall_delay={number(switching.gate_delay)})",
        f".model inverter d_inverter(rise_delay={number(switching.gate_delay)}"
        f" fall_delay={number(switching.gate_delay)})",
        f".model nor d_nor(rise_delay={number(switching.gate_delay)} fall_delay={number(switching.gate_delay)})",
        f".model control dac_bridge(out_low=0 out_high=1 t_rise={number(switching.edge)}"
        f" t_fall={number(switching.edge)})",
        "vclock frequency 0 dc 0.5",
        "aclock frequency clk clock",
        "aclockb clk clkb inverter",
        "aphase1 [clk phase2] phase1 nor",
        "aphase2 [clkb phase1] phase2 nor",
        "acontrol [phase1 phase2] [p1 p2] control",
        "",
        "* switches",
        f".model switch aswitch(cntl_off=0 cntl_on=1 r_off={number(switching.off_ohm)}"
        f" r_on={number(switching.on_ohm)} log=TRUE)",
        "",
        "* input and the vcm node the capacitors take as their reference",
        source,
        reference,
        "",
        "* first integrator, input in phase 1, DAC in phase 2",
        "as1in p1 (in top1) switch",
        "as1dac p2 (dac top1) switch",
        f"cs1 top1 bottom1 {number(capacitors.sample1)}",
        "as1vcm p1 (bottom1 vcm) switch",
        "as1sum p2 (bottom1 sum1) switch",
        f"ci1 sum1 x1 {number(capacitors.integrate1(loop))}",
        "xopamp1 vcm sum1 x1 0 opamp1",
        "",
        "* second integrator, first integrator's output in phase 1",
        "as2in p1 (x1 top2) switch",
        "as2vcm p2 (vcm top2) switch",
        f"cs2 top2 bottom2 {number(capacitors.sample2)}",
        "as2bottom p1 (bottom2 vcm) switch",
        "as2sum p2 (bottom2 sum2) switch",
        f"ci2 sum2 x2 {number(capacitors.integrate2(loop))}",
        "xopamp2 vcm sum2 x2 0 opamp2",
        "",
        "* passive summer u + x2 + kff x1 at the quantiser, reset to vcm in phase 2",
        "asuin p1 (in topu) switch",
        "asuvcm p2 (vcm topu) switch",
        f"csu topu sum {number(capacitors.summer)}",
        "asx2 p1 (x2 topx2) switch",
        "asx2vcm p2 (vcm topx2) switch",
        f"csx2 topx2 sum {number(capacitors.summer)}",
        "asx1 p1 (x1 topx1) switch",
        "asx1vcm p2 (vcm topx1) switch",
        f"csx1 topx1 sum {number(capacitors.summer * loop.kff)}",
        "asreset p2 (sum vcm) switch",
        "",
        "* quantiser latched at the clock's rising edge, the end of phase 1",
        "equantiser decision 0 sum vcm 1",
        ".model comparator adc_bridge(in_low=0 in_high=0)",
        f".model flop d_dff(clk_delay={number(switching.gate_delay)} rise_delay={number(switching.gate_delay)}"
        f" fall_delay={number(switching.gate_delay)} ic=0)",
        "aquantiser [decision] [level] comparator",
        "aflop level clk NULL NULL bit bitb flop",
        "",
        "* DAC at plus and minus the full scale",
        f".model dac dac_bridge(out_low={number(-fs)} out_high={number(fs)} t_rise={number(switching.dac_edge)}"
        f" t_fall={number(switching.dac_edge)})",
        "adac [bit] [dac] dac",
        "",
        "* interpolate the output to the ends of both phases, or of phase 2 alone, where the phase 2 switches",
        "* start to turn two gate delays after each clock edge; the DAC is read at the end of phase 2 alone,",
        "* where it is steady",
        "* use gear integration, because trapezoidal steps collapse with 30 kOhm or more on vcm",
        ".option interp method=gear",
        "",
        ".control",
        f"tran {number(step)} {number(stop)} {number(start)} {number(switching.max_step)} uic",
        write,
        f"echo xspice_samples = {samples}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    """Time and value columns of a wrdata file with count vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the XSPICE output {path}: {error}") from error
    if table.shape[1] != 2 * count or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: expected {2 * count} finite columns, found {table.shape[1]}")
    return table[:, 0], table[:, 1::2]


def sample_points(path, times, loop, wanted):
    """Rows of the time points at the wanted times, which must lie on the file's grid."""
    period = 1 / loop.sample_rate
    index = np.searchsorted(times, wanted - 1e-3 * period)
    if index.size and index[-1] >= len(times):
        raise ModelError(f"{path}: the run stops at {times[-1]:.6g} s, before the last sample at {wanted[-1]:.6g} s")
    if not np.allclose(times[index], wanted, rtol=0, atol=1e-3 * period):
        raise ModelError(f"{path}: the time points are not on the clock period; is .option interp in the deck?")
    return index


def decisions(path, dac, loop):
    level = loop.full_scale
    if np.any(np.abs(np.abs(dac) - level) > 1e-3 * level):
        raise ModelError(f"{path}: the DAC output is not at plus or minus {level:g} V at every sample time")
    return np.where(dac > 0, level, -level)


def read_bits(path, loop, samples, delay=0.0, vectors=1):
    """Bitstream at plus and minus the full scale, from the DAC output (the first vector) at the end of each
    clock period, delay after the clock's edge."""
    times, values = read_columns(path, vectors)
    index = sample_points(path, times, loop, (np.arange(samples) + 1) / loop.sample_rate + delay)
    return decisions(path, values[index, 0], loop)


def read_phases(path, loop, samples, delay=0.0):
    """Bits and both integrators' outputs at the end of each phase, delay after the clock's edges, from the
    DAC output, x1 and x2 written every half period."""
    times, values = read_columns(path, 3)
    period = 1 / loop.sample_rate
    sampled = sample_points(path, times, loop, (np.arange(samples) + 0.5) * period + delay)
    transferred = sample_points(path, times, loop, (np.arange(samples) + 1) * period + delay)
    bits = decisions(path, values[transferred, 0], loop)
    return Trajectory(bits, values[sampled, 1], values[transferred, 1], values[sampled, 2], values[transferred, 2])


OUTPUTS = ("x1_sampled", "x1_transferred", "x2_sampled", "x2_transferred")


@dataclass
class Comparison:
    """Cycle-by-cycle comparison of two loops on the same input. parted is the first sample whose decisions
    differ (None when none do), and largest maps each output to its greatest difference, circuit less model,
    and the sample it is at, over the samples before parted (None when there are none)."""
    samples: int
    parted: int
    largest: dict


def compare_cycles(model, circuit):
    """Compare a model trajectory with a circuit trajectory, each of one row."""
    for side, label in ((model, "model"), (circuit, "circuit")):
        if not isinstance(side, Trajectory):
            raise ModelError(f"the {label} trajectory is missing, or is not a trajectory: {side!r:.60}")
    arrays = {}
    for name in ("bits",) + OUTPUTS:
        try:
            pair = [np.squeeze(np.asarray(getattr(side, name), dtype=float)) for side in (model, circuit)]
        except (TypeError, ValueError) as error:
            raise ModelError(f"a trajectory's {name} is not a row of numbers: {error}") from error
        if any(values.ndim != 1 for values in pair):
            raise ModelError(f"a trajectory's {name} must hold one row of samples, not {pair[0].shape} and "
                             f"{pair[1].shape}")
        if pair[0].shape != pair[1].shape or pair[0].size == 0:
            raise ModelError(f"the two trajectories' {name} hold {pair[0].size} and {pair[1].size} samples")
        if not all(np.all(np.isfinite(values)) for values in pair):
            raise ModelError(f"a trajectory's {name} holds a value that is not finite")
        arrays[name] = pair
    samples = arrays["bits"][0].size
    if any(arrays[name][0].size != samples for name in OUTPUTS):
        raise ModelError("the outputs and the bits of a trajectory differ in length")
    model_bits, circuit_bits = arrays["bits"]
    differing = np.flatnonzero(np.sign(model_bits) != np.sign(circuit_bits))
    parted = int(differing[0]) if differing.size else None
    end = samples if parted is None else parted
    largest = {}
    for name in OUTPUTS:
        difference = arrays[name][1][:end] - arrays[name][0][:end]
        if end == 0:
            largest[name] = None
            continue
        sample = int(np.argmax(np.abs(difference)))
        largest[name] = (float(difference[sample]), sample)
    return Comparison(samples, parted, largest)


def comparison_text(comparison):
    parted = ("never part" if comparison.parted is None else f"part at sample {comparison.parted}")
    found = [f"{name} {value * 1e3:+.4f} mV at {sample}" for name, pair in comparison.largest.items()
             if pair is not None for value, sample in [pair]]
    span = "over the record" if comparison.parted is None else "before it"
    return (f"the streams {parted} of {comparison.samples}"
            + (f"; largest differences {span}: {', '.join(found)}" if found else ""))


@dataclass
class Outcome:
    build: Build
    bits: np.ndarray
    seconds: float
    folder: Path
    phases: Trajectory = None


def simulate(loop, builds, names, parallel=4, capacitors=Capacitors(), switching=Switching(), log=print):
    """Bitstreams of the builds, run in parallel through spice.run_many."""
    decks = [deck_text(loop, build, capacitors, switching) for build in builds]
    log(f"running {len(decks)} XSPICE loops, {parallel} at a time")
    jobs = [(deck, name, ("xspice_samples",)) for deck, name in zip(decks, names)]
    started = time.monotonic()
    try:
        results = run_many(jobs, parallel=parallel)
    except SpiceError as error:
        raise ModelError(str(error)) from error
    outcomes = []
    for build, result in zip(builds, results):
        samples = loop.samples if build.samples is None else build.samples
        phases = None
        if build.trace:
            bits = None
        elif build.phases:
            phases = read_phases(result.folder / PHASES, loop, samples, phase_end_delay(switching))
            bits = phases.bits
        else:
            bits = read_bits(result.folder / BITS, loop, samples, phase_end_delay(switching))
        # Wall time of the run, from the deck written to the log closed
        seconds = result.log.stat().st_mtime - result.deck.stat().st_mtime
        outcomes.append(Outcome(build, bits, seconds, result.folder, phases))
    log(f"XSPICE loops done in {time.monotonic() - started:.1f} s of wall time")
    return outcomes


def read_lab_least(path=LEAST):
    """Least figures of the first op-amp in the lab's loop."""
    values = read_least(path, "lab", ("gain", "slew_vus", "gbw_mhz"), others=("sqndr_db",))
    if not values["gain"] > 0:
        raise ModelError(f"{path}: [lab] gain must be positive")
    return Amplifier(values["gain"], values["slew_vus"] * 1e6, values["gbw_mhz"] * 1e6)


# Rows of a limits file that set an op-amp of the loop, with their units
LIMIT_ROWS = {"gain": "dB", "slew_rise": "V/us", "slew_fall": "V/us", "unity_gain_bandwidth": "MHz"}


def read_limit_amplifier(path, slew_scale):
    """Op-amp at the minimums of a locked limits file, in the lab's loop. The slower edge's limit sets the
    slew rate, which the loop scales by the sky130 full scale against its own."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the limits from {path}: {error}") from error
    found = {}
    for row in rows if isinstance(rows, list) else []:
        name = row.get("name") if isinstance(row, dict) else None
        if name not in LIMIT_ROWS:
            continue
        value = row.get("min")
        if name in found or isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or row.get("unit") != LIMIT_ROWS[name]:
            raise ModelError(f"{path}: row {name} must appear once with a finite min in {LIMIT_ROWS[name]}")
        found[name] = float(value)
    missing = [name for name in LIMIT_ROWS if name not in found]
    if missing:
        raise ModelError(f"{path}: no row {', '.join(missing)}")
    if not (slew_scale > 0 and min(found["slew_rise"], found["slew_fall"]) > 0 and found["unity_gain_bandwidth"] > 0):
        raise ModelError(f"{path}: the slew and bandwidth limits and the slew scale must be positive")
    return Amplifier(10 ** (found["gain"] / 20), min(found["slew_rise"], found["slew_fall"]) * 1e6 / slew_scale,
                     found["unity_gain_bandwidth"] * 1e6)


def raised(amplifier, factor):
    return Amplifier(amplifier.gain * factor, amplifier.slew * factor, amplifier.gbw * factor)


def largest_passing(resistances, sqndr_db, target_db):
    """Largest resistance below which every resistance of the sweep keeps the target, None when the least misses."""
    resistances = np.asarray(resistances, dtype=float)
    sqndr_db = np.asarray(sqndr_db, dtype=float)
    if resistances.shape != sqndr_db.shape or resistances.size == 0 or not np.all(np.isfinite(sqndr_db)):
        raise ModelError("the sweep needs one finite SQNDR for each resistance")
    order = np.argsort(resistances)
    passed = sqndr_db[order] >= target_db
    failed = np.flatnonzero(~passed)
    last = (failed[0] if failed.size else len(order)) - 1
    return None if last < 0 else float(resistances[order][last])


def sample_count(text):
    try:
        samples = int(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from error
    if samples < 64 or samples & (samples - 1):
        raise argparse.ArgumentTypeError(f"the sample count must be a power of two of at least 64, not {samples}")
    return samples


def study_loop(study, samples):
    """The study's loop at a sample count. The loop places the requested tone on an odd bin of that count."""
    loop = study.loop if samples == study.loop.samples else replace(study.loop, samples=samples)

    # Refuse a count that leaves too few noise bins, because the signal walk can then take the whole band
    band_bins = loop.band * loop.samples / loop.sample_rate
    if band_bins < MINIMUM_BAND_BINS:
        raise ModelError(f"{loop.samples} samples leave {band_bins:g} bins in the band, fewer than {MINIMUM_BAND_BINS}")
    return loop


def agreement_points(study, least, first_limits, second_limits):
    """First and second op-amp of each point at which the two loops are compared."""
    return {"reference": (study.reference, study.reference),
            "least": (raised(least, LEAST_RAISE), study.reference),
            "limits": (first_limits, second_limits)}


def agreement_runs(points, amplitudes):
    """Point and amplitude of each XSPICE run of the comparison, its build and its run name."""
    runs = [(name, float(amplitude)) for name in points for amplitude in amplitudes]
    builds = [Build(*points[name], amplitude=amplitude, phases=True) for name, amplitude in runs]
    names = [f"xspice_{name}_{amplitude * 1e3:.0f}mv" for name, amplitude in runs]
    return runs, builds, names


@dataclass
class Agreement:
    """Both loops at one point over the amplitude set."""
    first: Amplifier
    second: Amplifier
    amplitudes: np.ndarray
    model_db: np.ndarray
    xspice_db: np.ndarray
    comparisons: list
    model_bits: np.ndarray
    xspice_bits: np.ndarray

    @property
    def difference_db(self):
        """Least SQNDR over the set, XSPICE less numpy."""
        return float(self.xspice_db.min() - self.model_db.min())

    @property
    def agrees(self):
        return abs(self.difference_db) <= AGREEMENT_DB


def amplifier_text(amplifier):
    return f"{amplifier.gain:.5g} V/V, {amplifier.slew / 1e6:.4g} V/us, {amplifier.gbw / 1e6:.4g} MHz"


def judge_agreement(loop, points, amplitudes, runs, outcomes, log=print):
    """SQNDR of both loops and their cycle-by-cycle comparison at every point and amplitude."""
    # Refuse a missing run or one without its phase outputs before any SQNDR is taken
    if len(runs) != len(outcomes):
        raise ModelError(f"{len(outcomes)} XSPICE outcomes for {len(runs)} runs of the comparison")
    found = dict(zip(runs, outcomes))
    agreements = {}
    for name, (first, second) in points.items():
        circuit = []
        for amplitude in amplitudes:
            outcome = found.get((name, float(amplitude)))
            if outcome is None or not isinstance(getattr(outcome, "phases", None), Trajectory):
                raise ModelError(f"{name} at {float(amplitude):.4g} V: no XSPICE run with the phase outputs")
            circuit.append(outcome)
        model = trajectory(loop, first, second, np.asarray(amplitudes, dtype=float))
        model_db = analyse(loop, model.bits).sqndr_db
        xspice_db = np.array([float(analyse(loop, outcome.bits).sqndr_db[0]) for outcome in circuit])
        if not np.all(np.isfinite(xspice_db)) or not np.all(np.isfinite(model_db)):
            raise ModelError(f"{name}: a loop gave an SQNDR that is not finite")
        comparisons = []
        log(f"{name}: first op-amp {amplifier_text(first)}, second {amplifier_text(second)}")
        for row, (amplitude, outcome) in enumerate(zip(amplitudes, circuit)):
            comparison = compare_cycles(Trajectory(*(getattr(model, field)[row] for field in ("bits",) + OUTPUTS)),
                                        outcome.phases)
            comparisons.append(comparison)
            log(f"  {amplitude:.4g} V: numpy {model_db[row]:.2f} dB, XSPICE {xspice_db[row]:.2f} dB, "
                f"run {outcome.seconds:.1f} s; {comparison_text(comparison)}")
        agreement = Agreement(first, second, np.asarray(amplitudes, dtype=float), model_db, xspice_db, comparisons,
                              model.bits, np.array([outcome.bits for outcome in circuit]))
        verdict = "agree" if agreement.agrees else "do not agree"
        log(f"{name}: least over the set numpy {model_db.min():.2f} dB, XSPICE {xspice_db.min():.2f} dB "
            f"({bits(xspice_db.min()):.2f} bits), difference {agreement.difference_db:+.2f} dB, so the loops "
            f"{verdict} within {AGREEMENT_DB:g} dB")
        agreements[name] = agreement
    return agreements


def xspice_main(study, least, limits, samples, jobs, folder, plots, log=print):
    loop = study_loop(study, samples)
    reference = study.reference
    points = agreement_points(study, least, *limits)
    runs, builds, names = agreement_runs(points, study.amplitudes)
    builds += [Build(reference, reference, resistance=value) for value in RESISTANCES]
    names += [f"xspice_vcm_{value:.0f}" for value in RESISTANCES]

    # Write the reference deck for a designer to open, then run every build
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    note = "Run it with 'ngspice -b xspice_loop.sp'; the DAC output once a clock period goes to bits.txt."
    deck = folder / "xspice_loop.sp"
    partial = deck.with_suffix(".sp.part")
    partial.write_text(deck_text(loop, Build(reference, reference), note=note))
    partial.replace(deck)
    log(f"wrote {deck}")
    log(f"{loop.samples} samples, tone {loop.coherent_tone:g} Hz on bin {loop.tone_bin} ({loop.tone:g} Hz asked), "
        f"both loops at the same count, amplitudes {', '.join(f'{value:.4g}' for value in study.amplitudes)} V")
    outcomes = simulate(loop, builds, names, parallel=jobs, log=log)

    # Compare with the numpy model at the same points, amplitudes and count
    agreements = judge_agreement(loop, points, study.amplitudes, runs, outcomes[:len(runs)], log)
    swept = outcomes[len(runs):]
    sweep = np.array([float(analyse(loop, outcome.bits).sqndr_db[0]) for outcome in swept])
    for value, figure, outcome in zip(RESISTANCES, sweep, swept):
        log(f"vcm source {value:8.0f} Ohm: XSPICE {figure:.2f} dB, run {outcome.seconds:.1f} s")
    largest = largest_passing(RESISTANCES, sweep, study.target_db)
    log(f"largest vcm source resistance of the sweep that keeps {study.target_db:g} dB: "
        + ("none" if largest is None else f"{largest:.0f} Ohm"))

    if plots:
        from .plots import resistance_plot, xspice_psd_plot
        shown = agreements["reference"]
        row = int(np.argmin(np.abs(shown.amplitudes - loop.amplitude_v)))
        for path in (xspice_psd_plot(loop, shown.model_bits[row], shown.xspice_bits[row],
                                     f"Reference point, {shown.amplitudes[row]:.4g} V", folder / "psd_xspice.png"),
                     resistance_plot(RESISTANCES, sweep, study.target_db, folder / "sqndr_vcm_resistance.png")):
            log(f"wrote {path}")
    return agreements, sweep, largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer xspice")
    parser.add_argument("--requirement", default=REQUIREMENT)
    parser.add_argument("--least", default=LEAST)
    parser.add_argument("--first-limits", default=LIMITS, help="locked limits of the first integrator's OTA")
    parser.add_argument("--second-limits", default=SECOND_LIMITS, help="locked limits of the second integrator's OTA")
    parser.add_argument("--samples", type=sample_count, default=None,
                        help="sample count of both loops, a power of two (the requirement's by default)")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--folder", default=FOLDER, help="folder for the deck and the plots")
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        study = load_study(args.requirement)
        least = read_lab_least(args.least)
        limits = tuple(read_limit_amplifier(path, study.slew_scale)
                       for path in (args.first_limits, args.second_limits))
        samples = study.loop.samples if args.samples is None else args.samples
        xspice_main(study, least, limits, samples, args.jobs, args.folder, not args.no_plots)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
