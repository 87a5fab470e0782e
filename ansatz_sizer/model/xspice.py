"""XSPICE build of the modulator loop"""

import argparse
import math
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import BUILD
from ..prediction import REQUIREMENT
from ..spice import SpiceError, run_many, spice_number
from .loop import Amplifier, ModelError, check_amplifier, modulate
from .search import LEAST, load_study, read_least
from .spectrum import analyse, bits

FOLDER = BUILD / "model"
GENERATOR = "ansatz-sizer xspice"
BITS = "bits.txt"
TRACE = "trace.txt"

# Source resistances of the vcm study, in ohms
RESISTANCES = (100.0, 300.0, 1e3, 3e3, 10e3, 15e3, 20e3, 30e3, 100e3)

# Tone amplitudes of the averaged comparison, in volts. A single SQNDR figure moves by a few dB with the
# bit pattern, so the two loops are also compared on the mean over these.
AMPLITUDES = (1.0, 1.005, 1.01, 1.015)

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
    """Single-pole op-amp: a transconductor limited to imax, ro and cc at its internal node, a unity buffer out."""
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
        f"{number(macromodel.gm)} * (v(inp) - v(inn))))",
        f"ro internal quiet {number(macromodel.ro)}",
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


def deck_text(loop, build, capacitors=Capacitors(), switching=Switching(), note=""):
    """Plain ngspice deck of the switched-capacitor loop."""
    samples = check_build(loop, build, capacitors, switching)
    number = spice_number
    period = 1 / loop.sample_rate
    fs = loop.full_scale

    # Stop a quarter period after the last sample time, so every sample is written
    stop = (samples + 0.25) * period

    # Shift the sine so the sample taken at the clock's rising edge, half a period in, is u[n]
    phase = -360 * loop.coherent_tone * 0.5 * period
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
    saved = "v(dac) v(x1) v(x2) v(vcm) v(p1) v(p2)" if build.trace else "v(dac)"
    write = f"wrdata {TRACE} {saved}" if build.trace else f"wrdata {BITS} v(dac)"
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
        "* interpolate the output to one point a clock period, at which the DAC output is steady",
        "* use gear integration, because trapezoidal steps collapse with 30 kOhm or more on vcm",
        ".option interp method=gear",
        "",
        ".control",
        f"tran {number(period)} {number(stop)} 0 {number(switching.max_step)} uic",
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


def read_bits(path, loop, samples):
    """Bitstream at plus and minus the full scale, from the DAC output once a clock period."""
    times, values = read_columns(path, 1)
    period = 1 / loop.sample_rate
    wanted = (np.arange(samples) + 1) * period
    index = np.searchsorted(times, wanted - 1e-3 * period)
    if index.size and index[-1] >= len(times):
        raise ModelError(f"{path}: the run stops at {times[-1]:.6g} s, before the last sample at {wanted[-1]:.6g} s")
    if not np.allclose(times[index], wanted, rtol=0, atol=1e-3 * period):
        raise ModelError(f"{path}: the time points are not on the clock period; is .option interp in the deck?")
    dac = values[index, 0]
    level = loop.full_scale
    if np.any(np.abs(np.abs(dac) - level) > 1e-3 * level):
        raise ModelError(f"{path}: the DAC output is not at plus or minus {level:g} V at every sample time")
    return np.where(dac > 0, level, -level)


@dataclass
class Outcome:
    build: Build
    bits: np.ndarray
    seconds: float
    folder: Path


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
        bits = None if build.trace else read_bits(result.folder / BITS, loop, samples)
        # Wall time of the run, from the deck written to the log closed
        seconds = result.log.stat().st_mtime - result.deck.stat().st_mtime
        outcomes.append(Outcome(build, bits, seconds, result.folder))
    log(f"XSPICE loops done in {time.monotonic() - started:.1f} s of wall time")
    return outcomes


def read_lab_least(path=LEAST):
    """Least figures of the first op-amp in the lab's loop."""
    values = read_least(path, "lab", ("gain", "slew_vus", "gbw_mhz"), others=("sqndr_db",))
    if not values["gain"] > 0:
        raise ModelError(f"{path}: [lab] gain must be positive")
    return Amplifier(values["gain"], values["slew_vus"] * 1e6, values["gbw_mhz"] * 1e6)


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


def xspice_main(study, least, samples, jobs, folder, plots, log=print):
    loop = study_loop(study, samples)
    reference = study.reference
    points = {"reference": reference, "least": raised(least, LEAST_RAISE)}
    builds = [Build(points["reference"], reference), Build(points["least"], reference)]
    builds += [Build(reference, reference, resistance=value) for value in RESISTANCES]
    names = ["xspice_reference", "xspice_least"] + [f"xspice_vcm_{value:.0f}" for value in RESISTANCES]
    averaged = [(name, amplitude) for name in points for amplitude in AMPLITUDES if amplitude != loop.amplitude_v]
    builds += [Build(points[name], reference, amplitude=amplitude) for name, amplitude in averaged]
    names += [f"xspice_{name}_{amplitude * 1e3:.0f}mv" for name, amplitude in averaged]

    # Write the reference deck for a designer to open, then run every build
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    note = "Run it with 'ngspice -b xspice_loop.sp'; the DAC output once a clock period goes to bits.txt."
    deck = folder / "xspice_loop.sp"
    partial = deck.with_suffix(".sp.part")
    partial.write_text(deck_text(loop, builds[0], note=note))
    partial.replace(deck)
    log(f"wrote {deck}")
    log(f"{loop.samples} samples, tone {loop.coherent_tone:g} Hz on bin {loop.tone_bin} ({loop.tone:g} Hz asked), "
        "both loops at the same count")
    outcomes = simulate(loop, builds, names, parallel=jobs, log=log)

    # Compare with the numpy model at the same points and count
    figures = {}
    for (name, amplifier), outcome in zip(points.items(), outcomes):
        stream = modulate(loop, amplifier, reference)[0]
        model = float(analyse(loop, stream).sqndr_db[0])
        xspice = float(analyse(loop, outcome.bits).sqndr_db[0])
        figures[name] = (stream, outcome.bits, model, xspice)
        log(f"{name:9s} first op-amp {amplifier.gain:.5g} V/V, {amplifier.slew / 1e6:.4g} V/us, "
            f"{amplifier.gbw / 1e6:.4g} MHz: numpy {model:.2f} dB, XSPICE {xspice:.2f} dB "
            f"({bits(xspice):.2f} bits), difference {xspice - model:+.2f} dB, run {outcome.seconds:.1f} s")
    swept = outcomes[2:2 + len(RESISTANCES)]
    if not all(math.isfinite(figures[name][3]) for name in points):
        raise ModelError("an XSPICE loop gave an SQNDR that is not finite")
    extra = dict(zip(averaged, outcomes[2 + len(RESISTANCES):]))
    for name, amplifier in points.items():
        model = analyse(loop, modulate(loop, amplifier, reference, np.array(AMPLITUDES))).sqndr_db
        measured = np.array([figures[name][3] if amplitude == loop.amplitude_v else
                             float(analyse(loop, extra[(name, amplitude)].bits).sqndr_db[0])
                             for amplitude in AMPLITUDES])
        log(f"{name:9s} at {', '.join(f'{value:g}' for value in AMPLITUDES)} V: numpy "
            f"{', '.join(f'{value:.2f}' for value in model)} dB, mean {model.mean():.2f} dB; XSPICE "
            f"{', '.join(f'{value:.2f}' for value in measured)} dB, mean {measured.mean():.2f} dB, "
            f"difference of the means {measured.mean() - model.mean():+.2f} dB")
    sweep = np.array([float(analyse(loop, outcome.bits).sqndr_db[0]) for outcome in swept])
    for value, figure, outcome in zip(RESISTANCES, sweep, swept):
        log(f"vcm source {value:8.0f} Ohm: XSPICE {figure:.2f} dB, run {outcome.seconds:.1f} s")
    largest = largest_passing(RESISTANCES, sweep, study.target_db)
    log(f"largest vcm source resistance of the sweep that keeps {study.target_db:g} dB: "
        + ("none" if largest is None else f"{largest:.0f} Ohm"))

    if plots:
        from .plots import resistance_plot, xspice_psd_plot
        stream, xspice_bits, model, xspice = figures["reference"]
        for path in (xspice_psd_plot(loop, stream, xspice_bits, "Reference point", folder / "psd_xspice.png"),
                     resistance_plot(RESISTANCES, sweep, study.target_db, folder / "sqndr_vcm_resistance.png")):
            log(f"wrote {path}")
    return figures, sweep, largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ansatz-sizer xspice")
    parser.add_argument("--requirement", default=REQUIREMENT)
    parser.add_argument("--least", default=LEAST)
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
        samples = study.loop.samples if args.samples is None else args.samples
        xspice_main(study, least, samples, args.jobs, args.folder, not args.no_plots)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
