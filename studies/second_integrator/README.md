# Second integrator's figures

`figures.py` runs the modulator model of `requirements/second_integrator.toml` at the relaxed OTA's
locked limits (`signoff/relaxed_ota.limits.toml`) and at the points the issue that locked them
quotes. It judges each point on the requirement's seven amplitudes and on the five amplitudes taken
for the independent loop (-1 dB to +1 dB about 1 V in steps of 0.5 dB). It prints:

| Part | Points |
|---|---|
| gain near the limit | 48 dB to 52 dB in 0.1 dB steps, slew rate and GBW at their limits |
| the issue's points | the locked limits, and 45 dB, 2 V/us and 10 MHz, against the independent loop and the review run |
| gain span | 46 dB to 60 dB in 1 dB steps, slew rate and GBW at their limits |
| floors | each figure scanned down alone, the others ideal, to the last point before a miss of 92 dB |

`make model` runs it after both searches and moves its output into `recorded.txt` (generated,
committed), which `doc/modulator.rst`, section "Second integrator", quotes. To run it alone from the
top of the repository:

    .venv/bin/python studies/second_integrator/figures.py

`tests/test_second_integrator.py` runs it again and fails when `recorded.txt` differs from its output.
