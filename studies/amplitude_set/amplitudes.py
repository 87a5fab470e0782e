"""SQNDR between the amplitudes of the set"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ansatz_sizer.model.loop import IDEAL, Amplifier, modulate  # noqa: E402
from ansatz_sizer.model.search import amplitude_figures, load_study  # noqa: E402
from ansatz_sizer.model.spectrum import analyse  # noqa: E402

# Take the lab-loop points on the search's grid of 20 steps a decade below the reference point, because
# SQNDR moves by about 1 dB when the figures are rounded to four digits
POINTS = {"old least": (1e4 * 10 ** (-39 / 20), 20e6 * 10 ** (-4 / 20), 40e6 * 10 ** (-9 / 20)),
          "new least": (1e4 * 10 ** (-50 / 20), 20e6 * 10 ** (-4 / 20), 40e6 * 10 ** (-8 / 20))}
SWEEP = np.linspace(1.0, 1.02, 21)


def summary(figures):
    return f"{figures.min():.2f} dB to {figures.max():.2f} dB, {int((figures < 92).sum())} of {figures.size} below 92 dB"


if __name__ == "__main__":
    study = load_study()
    loop = study.loop
    print(f"amplitudes of the set: {', '.join(f'{value:.4g}' for value in study.amplitudes)} V")

    # Run the ideal loop over the set and over the sweep
    ideal = analyse(loop, modulate(loop, IDEAL, IDEAL, np.asarray(study.amplitudes))).sqndr_db
    print(f"ideal loop over the set: {' '.join(f'{value:.2f}' for value in ideal)}, least {ideal.min():.2f} dB")
    sweep = analyse(loop, modulate(loop, IDEAL, IDEAL, SWEEP)).sqndr_db
    print(f"ideal loop, 21 amplitudes from 1.00 V to 1.02 V: {summary(sweep)}")

    # Run each op-amp point over the set and over the sweep
    for name, (gain, slew, gbw) in POINTS.items():
        print(f"{name}: {gain:.4g} V/V, {slew / 1e6:.4g} V/us, {gbw / 1e6:.4g} MHz")
        over_set = amplitude_figures(study, gain, slew, gbw)[0]
        print(f"{name} over the set: {' '.join(f'{value:.2f}' for value in over_set)}, least {over_set.min():.2f} dB")
        first = Amplifier(*(np.full(SWEEP.size, value) for value in (gain, slew, gbw)))
        sweep = analyse(loop, modulate(loop, first, study.reference, SWEEP)).sqndr_db
        print(f"{name}, 21 amplitudes from 1.00 V to 1.02 V: {summary(sweep)}")
