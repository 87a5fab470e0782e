"""Loop tolerance of vcm error at the second integrator's sampling"""

import argparse
import sys

import numpy as np

from common import ROOT, say

sys.path.insert(0, str(ROOT))
from ansatz_sizer.model.loop import Amplifier, Integrator, trajectory  # noqa: E402
from ansatz_sizer.model.search import load_study  # noqa: E402
from ansatz_sizer.model.spectrum import analyse  # noqa: E402

# First op-amp at its specification minimums, second at the relaxed limits, slew in the lab's units
SCALE = 0.3 / 2.0
FIRST = Amplifier(10 ** (60 / 20), 8e6 / SCALE, 20e6)
SECOND = Amplifier(10 ** (50 / 20), 4e6 / SCALE, 10e6)

# Shapes of the error against the sampled x1 - vcm: a linear pin in either sense, and a pin that moves one
# way whatever the sign of the charge, as the bench's same-sense charge does
FORMS = {
    "linear+": lambda x1: x1,
    "linear-": lambda x1: -x1,
    "rectified+": lambda x1: np.abs(x1),
    "rectified-": lambda x1: -np.abs(x1),
}

# Starting states of the first integrator in the lab's volts. The loop is chaotic, so any error moves single
# SQNDR figures by 1 to 2 dB; starting states of their own show that scatter without any error.
STARTS = 8
SEED = 24
START_SPAN_V = 1e-3


def run(loop, levels, amplitudes, peak, starts):
    """Bitstreams with an error of level * form(x1) / peak taken off the second integrator's sampled x1.
    The batch is forms by levels by amplitudes by starts; levels and peak are in the lab's volts."""
    half_period = 0.5 / loop.sample_rate
    integrator1 = Integrator(loop.ki1, FIRST, half_period, loop.feedback_factor)
    integrator2 = Integrator(loop.ki2, SECOND, half_period, loop.feedback_factor)
    shape = (len(FORMS), len(levels), len(amplitudes), len(starts))
    signal = loop.input(amplitudes)
    x2, out2 = np.zeros(shape), np.zeros(shape)
    x1 = np.broadcast_to(np.asarray(starts, dtype=float), shape).copy()
    out1 = x1.copy()
    scale = np.asarray(levels)[None, :, None, None] / peak
    bits = np.empty(shape + (loop.samples,))
    for n in range(loop.samples):
        u = np.broadcast_to(signal[:, n][:, None], shape)
        y = u + out2 + loop.kff * out1
        v = np.where(y > 0, loop.full_scale, -loop.full_scale)
        error = np.stack([form(out1[index]) for index, form in enumerate(FORMS.values())]) * scale
        (x1, _, next1), (x2, _, next2) = integrator1.cycle(x1, out1, u - v), integrator2.cycle(x2, out2, out1 - error)
        out1, out2 = next1, next2
        bits[..., n] = v
    return bits


def power_mean_db(figures, axes):
    """SQNDR of the mean signal over the mean noise, with every run at the same signal power."""
    return -10 * np.log10(np.mean(10 ** (-np.asarray(figures) / 10), axis=axes))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--per-decade", type=int, default=8)
    parser.add_argument("--least-uv", type=float, default=1.0)
    parser.add_argument("--most-uv", type=float, default=100e3)
    args = parser.parse_args()
    study = load_study(ROOT / "requirements" / "second_integrator.toml")
    loop, amplitudes = study.loop, study.amplitudes

    # Find the largest |x1 - vcm| of the clean loop, the step the bench charges Cs2 to
    peaks = []
    for amplitude in amplitudes:
        path = trajectory(loop, FIRST, SECOND, amplitude)
        peaks.append(max(np.abs(path.x1_sampled).max(), np.abs(path.x1_transferred).max()))
    peak = float(max(peaks))
    say(f"largest |x1 - vcm| {peak:.4f} V in the lab's units, {peak * SCALE * 1e3:.1f} mV in the sky130 loop")

    # Sweep the error at that step, in the sky130 loop's uV, from zero and the project's zero start
    decades = np.log10(args.most_uv / args.least_uv)
    levels_uv = np.concatenate([[0.0], args.least_uv * np.logspace(0, decades,
                                                                   int(round(decades * args.per_decade)) + 1)])
    starts = np.concatenate([[0.0], np.random.default_rng(SEED).uniform(-START_SPAN_V, START_SPAN_V, STARTS - 1)])
    bits = run(loop, levels_uv * 1e-6 / SCALE, amplitudes, peak * 1.0, starts)
    figures = analyse(loop, bits.reshape(-1, loop.samples)).sqndr_db.reshape(bits.shape[:-1])
    if not np.allclose(figures[:, 0], figures[0, 0]):
        raise SystemExit("the error-free runs of the forms differ")

    # Judge each level on the noise power over every amplitude and start, and on the least single run
    mean_db = power_mean_db(figures, (2, 3))
    least_db = figures.min(axis=(2, 3))
    least_zero_start = figures[..., 0].min(axis=2)
    clean = mean_db[0, 0]
    scatter = figures[0, 0]
    say(f"first op-amp 60 dB, 8 V/us, 20 MHz; second 50 dB, 4 V/us, 10 MHz (sky130 loop); {len(amplitudes)} "
        f"amplitudes {', '.join(f'{value:.4f}' for value in amplitudes)} V; {STARTS} starting states of x1 "
        f"(zero and {STARTS - 1} drawn within +/-{START_SPAN_V * 1e3:g} mV, seed {SEED})")
    say(f"without error: power mean {clean:.2f} dB; single runs {scatter.min():.2f} to {scatter.max():.2f} dB; "
        f"least over the amplitude set from the zero start {least_zero_start[0, 0]:.2f} dB, "
        f"from each start {', '.join(f'{value:.2f}' for value in scatter.min(axis=0))} dB")
    say("power mean SQNDR dB, and in brackets the least single run")
    say("error at the largest step uV | " + " | ".join(f"{name:>17s}" for name in FORMS))
    for index, level in enumerate(levels_uv):
        say(f"{level:28.1f} | " + " | ".join(f"{mean_db[form, index]:8.2f} ({least_db[form, index]:6.2f})"
                                             for form in range(len(FORMS))))

    # Tolerance: the least level from which on the power mean of a form stays 1 dB or more below the clean loop
    bar = clean - 1.0
    say(f"tolerance: the least error from which on the power mean of a form stays below {bar:.2f} dB")
    for form, name in enumerate(FORMS):
        below = mean_db[form] < bar
        tail = [index for index in range(1, len(levels_uv)) if below[index:].all()]
        say(f"{name:10s}: " + (f"{levels_uv[tail[0]]:.1f} uV" if tail else "none in the sweep"))
