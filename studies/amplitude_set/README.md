# Amplitude set

`amplitudes.py` runs the modulator model of the default requirement at the seven amplitudes of its
set and at 21 amplitudes from 1.00 V to 1.02 V, for the ideal loop, the least point found before the
set was introduced and the committed least point. Run it from this folder with the project's
environment:

    ../../.venv/bin/python amplitudes.py

`recorded.txt` is its output on the requirement of the commit that added it. `doc/modulator.rst`,
section "Results", quotes those figures.
