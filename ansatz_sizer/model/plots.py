"""Plots of the modulator study"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .loop import IDEAL, Amplifier, modulate  # noqa: E402
from .spectrum import analyse  # noqa: E402

# The lab's test04 amplitudes, in dBFS
AMPLITUDES_DBFS = (-80, -60, -40, -20, -15, -10, -6, -3, -2, -1.5, -1, -0.5, 0, 1.5, 3)


def amplitude_sweep(study, amplifier, amplitudes_dbfs):
    amplitudes = study.loop.full_scale * 10 ** (np.asarray(amplitudes_dbfs, dtype=float) / 20)
    return analyse(study.loop, modulate(study.loop, *study.pair(amplifier), amplitudes)).sqndr_db


def psd_plot(study, amplifier, title, path):
    spectrum = analyse(study.loop, modulate(study.loop, *study.pair(amplifier)))
    dbfs = dbfs_per_bin(spectrum, study.loop.full_scale)[0]
    left, right = spectrum.signal_bins[0]
    figure, axes = plt.subplots(figsize=(8, 4.5))
    axes.semilogx(spectrum.frequency[1:], dbfs[1:], color="black", linewidth=0.6, label="output")
    band = slice(1, spectrum.band_bin + 1)
    axes.semilogx(spectrum.frequency[band], dbfs[band], color="tab:green", linewidth=1.2, label="noise in band")
    signal = slice(max(left, 1), right + 1)
    axes.semilogx(spectrum.frequency[signal], dbfs[signal], color="tab:red", linewidth=1.6, label="signal bins")
    axes.axvline(study.loop.band, color="tab:green", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency [Hz]")
    axes.set_ylabel("PSD [dBFS/bin]")
    axes.set_title(f"{title}, {study.loop.amplitude_v:g} V at {study.loop.coherent_tone / 1e3:g} kHz: "
                   f"SQNDR {spectrum.sqndr_db[0]:.2f} dB ({spectrum.bits[0]:.2f} bits)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right")
    return save(figure, path)


def write_plots(study, result, folder):
    folder.mkdir(parents=True, exist_ok=True)
    least = Amplifier(result.point["gain"], result.point["slew"], result.point["gbw"])
    paths = [psd_plot(study, study.reference, f"Reference {study.integrator} op-amp", folder / "psd_reference.png"),
             psd_plot(study, least, f"Least {study.integrator} op-amp", folder / "psd_least.png")]

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for amplifier, label in ((IDEAL, "ideal op-amp"), (study.reference, "reference point"), (least, "least figures")):
        sqndr = amplitude_sweep(study, amplifier, AMPLITUDES_DBFS)
        axes.plot(AMPLITUDES_DBFS, sqndr, marker="o", markersize=3, label=label)
    axes.axhline(study.target_db, color="grey", linestyle="--", linewidth=0.8)
    judged = 20 * np.log10(study.amplitudes / study.loop.full_scale)
    axes.axvspan(judged.min(), judged.max(), color="tab:orange", alpha=0.25, label="amplitudes judged")
    axes.set_xlim(-100, 5)
    axes.set_ylim(0, 110)
    axes.set_xlabel("Input amplitude [dBFS]")
    axes.set_ylabel("SQNDR [dB]")
    axes.set_title(f"SQNDR against input amplitude, {study.loop.coherent_tone / 1e3:g} kHz tone\n"
                   f"{study.integrator.capitalize()} integrator's op-amp varied, the other held")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    paths.append(save(figure, folder / "sqndr_amplitude.png"))
    return paths


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def dbfs_per_bin(spectrum, full_scale):
    step = spectrum.frequency[1]
    return 10 * np.log10(np.maximum(spectrum.power * step, 1e-30) / (full_scale ** 2 / 2))


def xspice_psd_plot(loop, model_bits, xspice_bits, title, path):
    spectrum = analyse(loop, np.vstack([model_bits, xspice_bits]))
    dbfs = dbfs_per_bin(spectrum, loop.full_scale)
    figure, axes = plt.subplots(figsize=(8, 4.5))
    for row, (label, color) in enumerate((("numpy model", "black"), ("XSPICE loop", "tab:orange"))):
        axes.semilogx(spectrum.frequency[1:], dbfs[row][1:], color=color, linewidth=0.6,
                      label=f"{label}, SQNDR {spectrum.sqndr_db[row]:.2f} dB")
    axes.axvline(loop.band, color="tab:green", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency [Hz]")
    axes.set_ylabel("PSD [dBFS/bin]")
    axes.set_title(f"{title}: numpy model and XSPICE loop, {loop.samples} samples")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right")
    return save(figure, path)


def resistance_plot(resistances, sqndr_db, target_db, path):
    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.semilogx(resistances, sqndr_db, marker="o", markersize=4, color="tab:blue", label="XSPICE loop")
    axes.axhline(target_db, color="grey", linestyle="--", linewidth=0.8, label=f"{target_db:g} dB")
    axes.set_xlabel("vcm source resistance [Ohm]")
    axes.set_ylabel("SQNDR [dB]")
    axes.set_title("SQNDR against the source resistance of vcm, reference point")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    return save(figure, path)
