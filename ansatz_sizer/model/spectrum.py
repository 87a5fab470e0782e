"""Output spectrum and SQNDR"""

from dataclasses import dataclass

import numpy as np

from .loop import ModelError


@dataclass
class Spectrum:
    frequency: np.ndarray
    power: np.ndarray
    band_bin: int
    signal_bins: tuple
    sqndr_db: np.ndarray

    @property
    def bits(self):
        return bits(self.sqndr_db)


def bits(sqndr_db):
    """Effective bits of an SQNDR in dB."""
    return (sqndr_db - 1.76) / 6.02


def blackman(samples):
    # Periodic form, so a tone on a bin leaks into exactly two bins either side
    n = np.arange(samples)
    return 0.42 - 0.5 * np.cos(2 * np.pi * n / samples) + 0.08 * np.cos(4 * np.pi * n / samples)


def signal_span(power, tone_bin, band_bin):
    """Bins of the tone, walked out from its bin while the power falls, as the lab's test scripts do."""
    left = right = tone_bin
    while left > 0 and power[left - 1] < power[left]:
        left -= 1
    while right < band_bin and power[right + 1] < power[right]:
        right += 1
    return left, right


def analyse(loop, bits):
    """PSD of each bitstream and its SQNDR over the band."""
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    samples = bits.shape[-1]
    if samples != loop.samples or not np.all(np.isfinite(bits)):
        raise ModelError(f"a bitstream must hold {loop.samples} finite samples; this one holds {samples}"
                         + ("" if np.all(np.isfinite(bits)) else " with values that are not finite"))
    window = blackman(samples)
    centred = bits - bits.mean(axis=-1, keepdims=True)
    power = np.abs(np.fft.rfft(centred * window, axis=-1)) ** 2
    # One-sided PSD in V^2/Hz
    power *= 2 / (loop.sample_rate * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(samples, 1 / loop.sample_rate)
    band_bin = int(np.searchsorted(frequency, loop.band))
    spans = []
    sqndr = np.empty(power.shape[:-1])
    for index in np.ndindex(power.shape[:-1]):
        left, right = signal_span(power[index], loop.tone_bin, band_bin)
        signal = power[index][left:right + 1].sum()
        total = power[index][:band_bin + 1].sum()
        with np.errstate(divide="ignore"):
            sqndr[index] = 10 * np.log10(signal / (total - signal))
        spans.append((left, right))
    return Spectrum(frequency, power, band_bin, tuple(spans), sqndr)

