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
`recorded/own_all.txt`. The relaxed cell has no settling row of its own yet. With the second
integrator's charge added, the first block's own error at ss_hot_low grows from 353.9 uV to
2064.7 uV, 5.8 times, so sharing the pin also costs the first integrator.

The own reference's error is nearly the same at the end of both phases. Each edge pushes the pin the
same way, so the pin moves to a new average under the mean current (0.0914 pC on each of 8.2 million
edges a second, about 0.75 uA), and the error is mostly that shift, not a transient left over.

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
