# Common mode of the relaxed OTA

The relaxed second-integrator OTA (`relaxed_ota`) can take its input common mode in two ways. It can
take `vcm` on a pin that the tile feeds from the first integrator's reference (the shared pin), or it
can carry a smaller copy of the first block's reference of its own (the own reference). This study
compares the two on the vcm error under each integrator's sampling charge, on the amplifier's input
window at every corner, and on supply current.

## Sampling charge of the second integrator

The second integrator's sampling capacitor is Cs2 = ki2 Ci2. With ki2 = 0.7 and Ci2 = 1 pF, the
value of the XSPICE build of the loop (`doc/modulator.rst`, section "Second integrator" of the
circuit table), Cs2 is 0.7 pF. It hangs on the first integrator's output in phase 1, so it counts in
that block's 2 pF load budget. The sky130 tile has not sized its capacitors yet, so 1 pF for Ci2 is
an assumption of this study, and the charge below scales with it.

Cs2 takes charge from vcm on both clock edges. In phase 1 its far plate sits on vcm while its near
plate follows x1, and in phase 2 its near plate is switched from x1 to vcm. Either way the pin takes
Cs2 (x1 - vcm). The largest |x1 - vcm| comes from the project's numpy model with the first op-amp at
its specification minimums (60 dB, 8 V/us, 20 MHz) and the second at the relaxed limits (50 dB,
4 V/us, 10 MHz), over the requirement's seven amplitudes about -6 dBFS:

| Figure | Value |
|---|---|
| largest \|x1\| in the lab's units | 0.870 V |
| largest \|x1 - vcm\| in the 0.3 V sky130 loop | 130.5 mV |
| Cs2 | 0.7 pF |
| charge on each clock edge | 0.0914 pC |
| first integrator's share, for comparison (`benches/vcm_load.sp`) | 0.45 pC, phase 2 only |

## Testbench

`settling.py` runs `benches/vcm_load.sp` as sign-off does, with its tolerances and its sample 3.5 ns
before the end of the third phase 2. For the second integrator it adds two 0.7 pF capacitors, each
precharged 130.5 mV above the quiet vcm in one phase and shared onto the pin in the next, one for
each edge. Both push the pin in the same sense as the first integrator's share, which is the worst
case. The phase-1 copy starts one period late, so the quiet level at 0.4 of a period is read before
any share. The script reports the error at the end of phase 2 (the bench's own figure) and at the end
of phase 1, where Cs2 samples x1 against vcm.

| Case | Cell that drives the pin | First integrator's share | Second integrator's charge |
|---|---|---|---|
| `first_alone` | integrator_ota | on | off |
| `shared` | integrator_ota | on | on |
| `own` | relaxed_ota | off | on |

The relaxed OTA of the `own` case is a provisional sizing, `provisional/sizing.toml`, made with the
project's sizer from `requirements/second_integrator.toml` with every offset factor set to 1 (the
script `provisional/provisional.py`, run from the top of the repository), because no factors of this
cell had been measured yet. Its reference has the first block's structure and buffer, with the level
(MLN 16 um, MLP 14 fingers) chosen by the sizer for this block's windows. Its netlist was written with
`ansatz_sizer.netlist.write` into `build/bootstrap/netlist`. The sizing differs from the one the flow
commits in `designs/relaxed_ota/`, so the `own` and window figures belong to this provisional sizing.

## Results

Every figure is on the schematic. No extracted netlist was run.

| Case | Corner | Error at the end of phase 2 uV | Error at the end of phase 1 uV |
|---|---|---|---|
| first_alone | typical | 146.9 | 0.7 |
| first_alone | ss_hot_low | 353.9 | 1.9 |
| shared | typical | 1025.4 | 40.3 |
| shared | ss_hot_low | 2064.7 | 133.0 |
| shared | 21 corners | 308.4 (ff_cold_high) to 2064.7 (ss_hot_low) | 1.5 to 133.0 |
| own | typical | 36.4 | 36.5 |
| own | ss_hot_low | 122.9 | 123.0 |
| own | 21 corners | 4.7 (sf_cold_high) to 122.9 (ss_hot_low) | 4.8 to 123.0 |

Against the 10 uV of the first block's `vcm_settling` row, the shared pin fails at all 21 corners and
the own reference at 15 of them. It passes at the five cold 1.65 V corners and at sf_cold_low, as listed in
`recorded/own_all.txt`. The relaxed cell's own row, derived below, is 300 uV. With the second
integrator's charge added, the first block's own error at ss_hot_low grows from 353.9 uV to
2064.7 uV, 5.8 times, so sharing the pin also costs the first integrator.

The own reference's error is nearly the same at the end of both phases, but it does not build up
from edge to edge. With one share alone (`tests/test_second_benches.py`), the phase that takes it ends
36.5 uV off at typical and the other phase 0.2 uV off, and after 20 periods instead of 3 the error at
ss_hot_low is 121.3 uV instead of 122.6 uV. Each share kicks the pin by tens of millivolts, since the
pin holds well under a picofarad, and the figure is the tail of that phase's own kick. The pin's
resistance at low frequency is 11.7 kOhm at typical, so the mean current of the shares (about 0.75 uA)
would move the pin by about 9 mV if it stayed put, and the pin recovers far faster than that. The
error is therefore a large-signal tail of each edge, not a shift under the mean current.

The input window is the range of input common mode over which M1, M2, M5, M6 and M7 each keep VDS -
VDSAT of 50 mV or more at that level and 0.1 V either side. `window.py` finds it from a DC sweep of
the relaxed OTA in unity feedback, with its inputs on the first block's pin (`shared`) or on its own
pin (`own`). `predicted.py` gives the sizer's prediction from the tables for the same sizing, and the
two agree to 5 mV at the corners that set the margin.

| vcm source | Level inside the window at every corner | Least margin | Level at sf_cold_low |
|---|---|---|---|
| first block's pin | yes | 14.5 mV at ss_hot_low (M5 at vcm + 0.1 V) | 0.254 V, 65 mV inside (M6 at vcm - 0.1 V) |
| own reference | yes | 32.7 mV at ss_hot_low (M5 at vcm + 0.1 V) | 0.239 V, 41.7 mV inside (M6 at vcm - 0.1 V) |

The own reference draws 8.2 uA to 10.3 uA over the corners (9.1 uA at typical, 10.3 uA at
fs_hot_high), and its nfet bias source M10 another 0.625 uA. With it, the provisional sizing is
predicted at 45.4 uA at typical and 48.2 uA at fs_hot_high against the 50 uA limit, with the supply
margin spent, which leaves the amplifier (bias diode, tail and output branch) about 37 uA at the worst
corner. The sizer predicts that sizing to miss the offset row (16.55 mV at fs_cold_low against
15 mV) after spending the supply, offset and phase-margin margins, so the current the reference takes
is current that the offset and phase-margin rows compete for.

## Tolerance of the loop and the settling row

The second integrator samples x1 against its own vcm, so a vcm error at its sampling instants enters
the loop at the second integrator's input and reaches the modulator's input divided by the first
integrator's in-band gain. `tolerance.py` runs the project's numpy loop with the first op-amp at its
specification minimums and the second at the relaxed limits, and takes an error off the sampled x1 at
every sample. The error is proportional to the sampled x1 - vcm and scaled so that it equals the level
of the sweep at the largest step (130.5 mV), which is the step the bench charges Cs2 to. Four forms
are run, because the sign and the linearity of the pin's response are not known beforehand: linear in
either sense, and rectified (the pin moves the same way whatever the sign of the charge) in either
sense.

Single SQNDR figures of this loop scatter by 1 to 2 dB with any small change (design review, finding
13). Without any error, the least over the seven amplitudes is 93.74 dB from the loop's zero start and
92.68 to 93.75 dB from seven other starting states of x1 within 1 mV. A level is therefore judged on
the power mean of the SQNDR over the seven amplitudes and eight starting states (56 runs), which is
94.85 dB without error. The tolerance is the least level from which on the power mean stays 1 dB or
more below that, at 93.85 dB:

| Form | Tolerance at the largest step | Power mean at 0.98 mV | Power mean at 3.06 mV |
|---|---|---|---|
| linear, same sense as x1 | 22.6 mV | 94.84 dB | 94.91 dB |
| linear, opposite sense | none up to 30 mV | 94.84 dB | 95.61 dB |
| rectified, positive | 3.06 mV | 95.74 dB | 93.64 dB |
| rectified, negative | 3.06 mV | 95.15 dB | 93.13 dB |

A linear error only changes the second integrator's gain a little, which the loop hardly notices. The
rectified error adds in-band content and sets the tolerance at 3.06 mV. Small rectified errors raise
the power mean by up to 1.3 dB rather than lower it, which is the same chaotic scatter.

The `vcm_settling` row of `signoff/relaxed_ota.toml` takes a tenth of that tolerance, 300 uV. At a
tenth of the level, the error's in-band power is a hundredth of its power at the tolerance, where it
costs 1 dB, so the row costs the loop about 0.01 dB. The factor also covers the two things that this
model leaves out. Ci2 is not sized yet, and the charge and the kick scale with Cs2. The tolerance
itself is only known to about a factor of 2, because the power mean starts to fall at about 1.3 mV.
The factor was fixed before any figure of the sized block was measured.

The row's bench is `benches/relaxed_ota/vcm_load_second.sp`. It loads the relaxed OTA's own vcm with
two 0.7 pF capacitors, each charged 130.5 mV above the quiet level in one phase and shared with the
pin in the next, one for each clock edge, at the requirement's clock. It prints the error at the end
of each phase of the third period and `vcm_error_uv`, the larger of the two.
`benches/vcm_load.sp` and the first block's rows are unchanged. On the sized block
(`designs/relaxed_ota/sizing.toml`) the row reads 4.7 uV at sf_cold_high to 124 uV at ss_hot_low on
the schematic, as recorded in `recorded/settling_second.txt`.

## Runs

Run every command from this folder with the project's Python (`../../.venv/bin/python3`, with
`PYTHONPATH=../..`), after `make run` at the top of the repository has swept the tables. The first
block's netlist is written fresh from `designs/integrator_ota/sizing.toml` into
`build/studies/relaxed_vcm/netlists/`, and the runs go to `build/studies/relaxed_vcm/runs/`. A corner
list is comma-separated corner names or `all`, and a script exits with an error when any run failed.
Each file of `recorded/` begins with the command and date of its run, on commit cbb9687 with the
working tree of this study, on 2026-12-25 with 2 ngspice runs at a time.

| Output | Command |
|---|---|
| `recorded/charge.txt` | `python3 charge.py` |
| `recorded/first_alone_2.txt` | `python3 settling.py first_alone ss_hot_low,typical` |
| `recorded/shared_all.txt` | `python3 settling.py shared all` |
| `recorded/own_all.txt` | `python3 settling.py own all --net ../../build/bootstrap/netlist` |
| `recorded/window_shared.txt` | `python3 window.py shared all --net ../../build/bootstrap/netlist` |
| `recorded/window_own.txt` | `python3 window.py own all --net ../../build/bootstrap/netlist` |
| `recorded/predicted.txt` | `python3 predicted.py --sizing provisional/sizing.toml` |
| `recorded/tolerance.txt` | `python3 tolerance.py --per-decade 8 --least-uv 100 --most-uv 30000` |
| `recorded/settling_second.txt` | `signoff sim signoff/relaxed_ota.toml vcm_load_second --schematic -j 2`, from the top of the repository after `ansatz-sizer netlist --sizing designs/relaxed_ota/sizing.toml` |
