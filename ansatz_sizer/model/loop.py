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


class Integrator:
    """One switched-capacitor integrator, vectorised over a batch of op-amps.

    Charge transfer with finite gain G moves the output towards
    (x (1 + 1/G) + k w) / (1 + (1 + k)/G). In half a period the op-amp slews at SR while the
    linear slope would exceed it, then settles with tau = 1 / (2 pi GBW beta), beta = 1 / (1 + k).
    """

    def __init__(self, k, amplifier, half_period, feedback_factor=True):
        check_amplifier(amplifier)
        gain = np.asarray(amplifier.gain, dtype=float)
        slew = np.asarray(amplifier.slew, dtype=float)
        gbw = np.asarray(amplifier.gbw, dtype=float)
        beta = 1 / (1 + k) if feedback_factor else 1.0
        denominator = 1 + (1 + k) / gain
        self.hold = (1 + 1 / gain) / denominator
        self.weight = k / denominator
        self.tau = 1 / (2 * np.pi * gbw * beta)
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            self.decay = np.exp(-half_period / self.tau)
            # Step below which the output never slews, and step above which it slews the whole half period
            self.linear = np.where(np.isinf(slew), np.inf, slew * self.tau)
            self.full = np.where(np.isinf(slew), np.inf, slew * (half_period + self.tau))
            self.travel = np.where(np.isinf(slew), np.inf, slew * half_period)
            self.safe_linear = np.where((self.linear > 0) & np.isfinite(self.linear), self.linear, 1.0)

    def step(self, state, drive):
        """Output at the end of the charge transfer, from the held output and the sampled input."""
        final = self.hold * state + self.weight * drive
        change = final - state
        size = np.abs(change)
        with np.errstate(over="ignore", invalid="ignore"):
            # Error left after slewing for ts = size / SR - tau and settling for the rest of the half period
            slewed = self.linear * self.decay * np.exp(np.minimum(size / self.safe_linear - 1, 700.0))
        error = np.where(size <= self.linear, size * self.decay, np.where(self.linear > 0, slewed, 0.0))
        moved = np.where(size >= self.full, self.travel, size - error)
        return state + np.sign(change) * moved


def modulate(loop, first, second=IDEAL, amplitude=None, trace=False):
    """Bitstreams of the loop, one row per op-amp of the batch (or per amplitude), and the quantiser input
    if trace is set."""
    signal = loop.input(amplitude)
    half_period = 0.5 / loop.sample_rate
    integrator1 = Integrator(loop.ki1, first, half_period, loop.feedback_factor)
    integrator2 = Integrator(loop.ki2, second, half_period, loop.feedback_factor)
    shape = np.broadcast_shapes(np.shape(integrator1.hold), np.shape(integrator2.hold), signal.shape[:1])
    x1 = np.zeros(shape)
    x2 = np.zeros(shape)
    bits = np.empty(shape + (loop.samples,))
    quantiser = np.empty(shape + (loop.samples,)) if trace else None
    columns = np.ascontiguousarray(np.broadcast_to(signal, shape + (loop.samples,)).reshape(-1, loop.samples).T)
    level = loop.full_scale
    for n in range(loop.samples):
        u = columns[n].reshape(shape)
        y = u + x2 + loop.kff * x1
        v = np.where(y > 0, level, -level)
        x1, x2 = integrator1.step(x1, u - v), integrator2.step(x2, x1)
        bits[..., n] = v
        if trace:
            quantiser[..., n] = y
    return (bits, quantiser) if trace else bits
