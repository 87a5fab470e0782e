"""Second-order delta-sigma loop"""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Amplifier:
    """Op-amp figures in the loop's own units: gain in V/V, slew rate in V/s, GBW in Hz."""
    gain: float
    slew: float
    gbw: float


IDEAL = Amplifier(math.inf, math.inf, math.inf)


@dataclass(frozen=True)
class Loop:
    """Reference loop of the lab manual, section 4.3, in its units (2 V full scale)."""
    sample_rate: float = 4.096e6
    samples: int = 16384
    tone: float = 2e3
    amplitude_v: float = 1.0
    band: float = 8e3
    full_scale: float = 2.0
    ki1: float = 0.3
    ki2: float = 0.7
    kff: float = 2.0
    feedback_factor: bool = True

    def __post_init__(self):
        for name in ("sample_rate", "tone", "band", "full_scale", "ki1", "ki2"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        if not isinstance(self.samples, int) or isinstance(self.samples, bool) or self.samples < 64 \
                or self.samples & (self.samples - 1):
            raise ModelError(f"the sample count must be a power of two of at least 64, not {self.samples!r}")
        if not self.band < self.sample_rate / 2:
            raise ModelError(f"the band edge ({self.band:g} Hz) must lie below half the sample rate")
        step = self.sample_rate / self.samples
        if not step < self.band:
            raise ModelError(f"[modulator] tone_khz: the band edge ({self.band:g} Hz) leaves no odd bin of "
                             f"{step:g} Hz below it, so no tone can be placed in the band")
        if not self.coherent_tone < self.band:
            raise ModelError(f"[modulator] tone_khz: the tone of {self.tone:g} Hz goes to bin {self.tone_bin}, "
                             f"{self.coherent_tone:g} Hz, which is not below the band edge ({self.band:g} Hz)")

    @property
    def oversampling(self):
        return self.sample_rate / (2 * self.band)

    @property
    def tone_bin(self):
        """Odd bin nearest the requested tone, ties upward, so the record holds a whole, odd number of cycles."""
        return coherent_bin(self.tone, self.sample_rate, self.samples)

    @property
    def coherent_tone(self):
        """Frequency of the tone as placed, in Hz."""
        return self.tone_bin * self.sample_rate / self.samples

    def input(self, amplitude=None):
        amplitude = self.amplitude_v if amplitude is None else amplitude
        n = np.arange(self.samples)
        return np.multiply.outer(np.atleast_1d(amplitude), np.sin(2 * np.pi * self.tone_bin / self.samples * n))


def coherent_bin(tone, sample_rate, samples):
    # Allow a rounding error in the bin count, so that a tone exactly on an even bin ties upward
    cycles = tone * samples / sample_rate
    return 2 * math.floor(cycles / 2 + 1e-9) + 1


def check_amplifier(amplifier):
    for name in ("gain", "slew", "gbw"):
        value = np.asarray(getattr(amplifier, name), dtype=float)
        if not np.all(value > 0):
            raise ModelError(f"the op-amp {name} must be positive, not {getattr(amplifier, name)!r}")


class Phase:
    """Output of a single-pole op-amp over one phase: slewing at SR while the linear slope would exceed it,
    then settling with the time constant tau."""

    def __init__(self, slew, tau, length):
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            self.decay = np.exp(-length / tau)
            # Step below which the output never slews, and step above which it slews the whole phase
            self.linear = np.where(np.isinf(slew), np.inf, slew * tau)
            self.full = np.where(np.isinf(slew), np.inf, slew * (length + tau))
            self.travel = np.where(np.isinf(slew), np.inf, slew * length)
            # Error after slewing is linear decay exp(size / linear - 1); with no time constant it is zero
            self.inverse = np.where((self.linear > 0) & np.isfinite(self.linear), 1 / self.linear, 1.0)
            self.scale = np.where(self.linear > 0, self.linear * self.decay / np.e, 0.0)

    def move(self, start, target):
        """Output at the end of the phase, from start towards target."""
        change = target - start
        size = np.abs(change)
        with np.errstate(over="ignore", invalid="ignore"):
            # Error left after slewing for ts = size / SR - tau and settling for the rest of the phase
            slewed = self.scale * np.exp(np.minimum(size * self.inverse, 700.0))
            error = np.where(size <= self.linear, size * self.decay, slewed)
        moved = np.where(size >= self.full, self.travel, size - error)
        return start + np.copysign(moved, change)


class Integrator:
    """One switched-capacitor integrator, vectorised over a batch of op-amps.

    The state is the charge on Ci, given as the output it holds once settled. Charge transfer with finite
    gain G moves the output towards (x (1 + 1/G) + k w) / (1 + (1 + k)/G), with tau = 1 / (2 pi GBW beta)
    and beta = 1 / (1 + k). In the next sampling phase Ci alone is in the feedback path (beta = 1), and the
    output settles on towards the charge Ci holds, which keeps k / ((1 + k)(1 + 1/G)) of the transfer's error.
    With feedback_factor False the update is the lab code model's: tau = 1 / (2 pi GBW) in the transfer and
    no sampling phase.
    """

    def __init__(self, k, amplifier, half_period, feedback_factor=True):
        check_amplifier(amplifier)
        gain = np.asarray(amplifier.gain, dtype=float)
        slew = np.asarray(amplifier.slew, dtype=float)
        gbw = np.asarray(amplifier.gbw, dtype=float)
        denominator = 1 + (1 + k) / gain
        self.hold = (1 + 1 / gain) / denominator
        self.weight = k / denominator
        self.sampling = None
        if feedback_factor:
            self.tau = 1 / (2 * np.pi * gbw * (1 / (1 + k) + 1 / gain))
            self.kept = k / ((1 + k) * (1 + 1 / gain))
            self.sampling = Phase(slew, 1 / (2 * np.pi * gbw * (1 + 1 / gain)), half_period)
        else:
            self.tau = 1 / (2 * np.pi * gbw)
        self.transfer = Phase(slew, self.tau, half_period)

    def step(self, state, drive, output=None):
        """Output at the end of the charge transfer, from the held state, the sampled input and the output
        the transfer starts from (the held state when not given)."""
        start = state if output is None else output
        return self.transfer.move(start, self.hold * state + self.weight * drive)

    def cycle(self, state, output, drive):
        """Held state, output at the end of the transfer and output at the end of the next sampling phase."""
        target = self.hold * state + self.weight * drive
        transferred = self.transfer.move(output, target)
        if self.sampling is None:
            return transferred, transferred, transferred
        held = target - self.kept * (target - transferred)
        return held, transferred, self.sampling.move(transferred, held)


@dataclass
class Trajectory:
    """Bits and integrator outputs of the loop, one row per op-amp of the batch. sampled[n] is the output
    at the end of the sampling phase in which v[n] is decided, transferred[n] the output at the end of
    the charge transfer that follows it."""
    bits: np.ndarray
    x1_sampled: np.ndarray
    x1_transferred: np.ndarray
    x2_sampled: np.ndarray
    x2_transferred: np.ndarray


def run_loop(loop, first, second, amplitude, record):
    signal = loop.input(amplitude)
    half_period = 0.5 / loop.sample_rate
    integrator1 = Integrator(loop.ki1, first, half_period, loop.feedback_factor)
    integrator2 = Integrator(loop.ki2, second, half_period, loop.feedback_factor)
    shape = np.broadcast_shapes(np.shape(integrator1.hold), np.shape(integrator2.hold), signal.shape[:1])
    x1 = np.zeros(shape)
    x2 = np.zeros(shape)
    out1 = np.zeros(shape)
    out2 = np.zeros(shape)
    bits = np.empty(shape + (loop.samples,))
    kept = {name: np.empty(shape + (loop.samples,)) for name in record}
    columns = np.ascontiguousarray(np.broadcast_to(signal, shape + (loop.samples,)).reshape(-1, loop.samples).T)
    level = loop.full_scale
    for n in range(loop.samples):
        u = columns[n].reshape(shape)
        y = u + out2 + loop.kff * out1
        v = np.where(y > 0, level, -level)
        if record:
            for name, value in (("quantiser", y), ("x1_sampled", out1), ("x2_sampled", out2)):
                if name in kept:
                    kept[name][..., n] = value
        (x1, ended1, next1), (x2, ended2, next2) = integrator1.cycle(x1, out1, u - v), integrator2.cycle(x2, out2, out1)
        out1, out2 = next1, next2
        bits[..., n] = v
        if record:
            for name, value in (("x1_transferred", ended1), ("x2_transferred", ended2)):
                if name in kept:
                    kept[name][..., n] = value
    return bits, kept


def modulate(loop, first, second=IDEAL, amplitude=None, trace=False):
    """Bitstreams of the loop, one row per op-amp of the batch (or per amplitude), and the quantiser input
    if trace is set."""
    bits, kept = run_loop(loop, first, second, amplitude, ("quantiser",) if trace else ())
    return (bits, kept["quantiser"]) if trace else bits


def trajectory(loop, first, second=IDEAL, amplitude=None):
    """Bits and both integrators' outputs at the end of each phase."""
    names = ("x1_sampled", "x1_transferred", "x2_sampled", "x2_transferred")
    bits, kept = run_loop(loop, first, second, amplitude, names)
    return Trajectory(bits, *(kept[name] for name in names))
