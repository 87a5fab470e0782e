"""Admittance of the common-mode reference's pin"""

import math
from dataclasses import dataclass

import numpy as np

# The pin's admittance, from an AC run with a current driven into each copy's pin, at five points a decade
# from 1 MHz to 100 MHz, where the loops of both blocks cross unity; outside them the prediction holds the
# end values. The input pair's gate hangs on the pin in use, so the loop sees the pin through it.
PIN_SWEEP = "ac dec 5 1meg 100meg"
PIN_FREQUENCIES = tuple(1e6 * 10 ** (index / 5) for index in range(11))


class PinError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    """Admittance of the reference's pin to AC ground at PIN_FREQUENCIES, as a conductance in S and a
    capacitance in F at each point."""
    conductance: tuple
    capacitance: tuple

    def __post_init__(self):
        for name in ("conductance", "capacitance"):
            values = getattr(self, name)
            if len(values) != len(PIN_FREQUENCIES) or not all(math.isfinite(value) for value in values):
                raise PinError(f"the pin's {name} needs {len(PIN_FREQUENCIES)} finite values, not {values!r}")

    def admittance(self, frequencies):
        """Complex admittance at each frequency, interpolated on a log frequency axis."""
        frequencies = np.asarray(frequencies, dtype=float)
        points, where = np.log(PIN_FREQUENCIES), np.log(frequencies)
        conductance = np.interp(where, points, self.conductance)
        capacitance = np.interp(where, points, self.capacitance)
        return conductance + 2j * math.pi * frequencies * capacitance
