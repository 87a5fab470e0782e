# Review of the Miller-branch nulling device

This review reads `proposal.md` (a series nfet_01v8_lvt MZ in triode between x and the Miller capacitor, gate bias from MZA, MZG and MZR) against `requirements/first_integrator.toml`, `signoff/integrator_ota.limits.toml` and the architecture plan. Every figure comes from ngspice runs on the schematic netlist of commit 11830c6 with the branch added by hand. No layout or extraction of the branch exists, so no figure here is on an extracted netlist.

## Set-up

The committed netlist was written with `make venv && .venv/bin/ansatz-sizer netlist` (hdl21 path) and kept as `cases/integrator_ota.plain_miller.spice`. `cases/make_variant.py` adds the branch with one kit instance per finger and the per-finger ad, as, pd and ps of `ansatz_sizer.netlist.finger_junctions`, and moves the first node of xCC1 from x to cz.

| Device | Kit device | W per finger (um) | L (um) | Fingers | Nodes (d g s b) |
|---|---|---|---|---|---|
| MZ | nfet_01v8_lvt | 1 | 0.5 | 56 | cz zg x vss |
| MZA | pfet_01v8_lvt | 2 | 2 | 2 | zg ibias vdd vdd |
| MZG | nfet_01v8_lvt | 1 | 1 | 1 | zg zg zr vss |
| MZR | nfet_01v8_lvt | 1 | 0.5 | 1 | zr zr vss vss |

The finger count was chosen from the operating point at typical. Twelve fingers gave Rz = 3728 ohm and Rz gm6 = 7.05 (`cases/op_mz12.sp`, run `/tmp/review15/op_try12`), so 56 fingers were taken, which give Rz = 799 ohm, gm6 = 1.892 mS and Rz gm6 = 1.51 (`cases/op_mz56.sp`, run `/tmp/review15/op_mz56`). Rz is 1/(56 gds) of MZ at VDS = 0. Cc is 0.6588 pF (one 18 um x 18 um unit). M6 carries 102.6 uA in 81 fingers (1.27 uA a finger), so MZR does sit at M6's current density as proposed.

Own decks run through `cases/run_case.py DECK NETLIST --out DIR -j 3`, which prepends the sign-off runner's own per-corner kit header (copied from a `signoff sim` run into `cases/headers/`) and writes `values.csv` in DIR. Sign-off benches ran with `signoff sim signoff/integrator_ota.toml BENCH... --schematic --out DIR -j 3`, with the netlist under test copied to `build/integrator_ota/integrator_ota.spice` in this clone. The committed netlist was put back there afterwards (checked with `cmp`). The decks that `signoff sim` wrote are in each output folder under `spec/BENCH/CORNER/run.sp`.

## Findings

### 1. The bias branch starves at 1.35 V and cold, and Rz stops tracking 1/gm6 (fails the plan's headroom rule)

zg sits at VGS(MZR) + VGS(MZG), 1.21 V to 1.30 V at -40 C, which leaves MZA too little of a 1.35 V supply. MZA falls out of saturation at five corners and is within the 50 mV margin at three more, so the plan's rule VDS >= VDSAT + 50 mV fails at 8 of 21 corners. MZA's current then drops (to 0.50 uA at fs_cold_low), MZ's gate falls below threshold and Rz rises to 4.7 kOhm. The mismatch x - zr reaches 41 mV at the same corner, so MZR no longer tracks x either.

Case `cases/op_mz56.sp` on `cases/integrator_ota.mz56.spice`, run `python3 cases/run_case.py cases/op_mz56.sp cases/integrator_ota.mz56.spice --out /tmp/review15/op_mz56_all`. Output at vcm (unity feedback, input at vcm). The zero is 1/(2 pi Cc (1/gm6 - Rz)), negative in the left half plane.

| Corner | gm6 (mS) | Rz (ohm) | Rz gm6 | zero (MHz) | x - zr (mV) | MZA VSD - VDSAT (mV) | MZA current (uA) |
|---|---|---|---|---|---|---|---|
| typical | 1.892 | 799 | 1.51 | -894 | 3.6 | 118.9 | 1.19 |
| tt_cold_low | 2.157 | 1519 | 3.28 | -229 | 22.3 | -51.6 | 0.80 |
| tt_cold_high | 2.194 | 731 | 1.60 | -879 | 5.0 | 207.7 | 1.20 |
| tt_hot_low | 1.568 | 936 | 1.47 | -811 | 2.9 | 45.3 | 1.17 |
| tt_hot_high | 1.591 | 835 | 1.33 | -1172 | -1.2 | 333.5 | 1.26 |
| ss_cold_low | 2.125 | 3244 | 6.89 | -87 | 36.5 | -75.4 | 0.59 |
| ss_cold_high | 2.163 | 839 | 1.81 | -642 | 7.1 | 156.9 | 1.17 |
| ss_hot_low | 1.542 | 1126 | 1.74 | -506 | 7.9 | 0.2 | 1.09 |
| ss_hot_high | 1.565 | 916 | 1.43 | -871 | 0.3 | 280.5 | 1.24 |
| ff_cold_low | 2.186 | 941 | 2.06 | -499 | 12.7 | -19.2 | 0.97 |
| ff_cold_high | 2.223 | 645 | 1.43 | -1241 | 3.3 | 257.7 | 1.22 |
| ff_hot_low | 1.602 | 814 | 1.30 | -1270 | -0.2 | 91.8 | 1.22 |
| ff_hot_high | 1.627 | 760 | 1.24 | -1658 | -2.5 | 384.0 | 1.29 |
| sf_cold_low | 2.156 | 880 | 1.90 | -581 | 13.2 | 18.8 | 1.03 |
| sf_cold_high | 2.196 | 685 | 1.51 | -1050 | 7.1 | 302.8 | 1.20 |
| sf_hot_low | 1.564 | 842 | 1.32 | -1190 | 1.9 | 138.3 | 1.20 |
| sf_hot_high | 1.587 | 799 | 1.27 | -1427 | 0.2 | 432.1 | 1.25 |
| fs_cold_low | 2.151 | 4672 | 10.05 | -57 | 40.6 | -106.7 | 0.50 |
| fs_cold_high | 2.187 | 807 | 1.76 | -691 | 4.1 | 110.2 | 1.18 |
| fs_hot_low | 1.601 | 1184 | 1.90 | -432 | 9.5 | -44.7 | 1.07 |
| fs_hot_high | 1.630 | 869 | 1.42 | -946 | -1.8 | 226.8 | 1.30 |

MZA fails the saturation margin at tt_cold_low, ss_cold_low, ff_cold_low, fs_cold_low and fs_hot_low (out of saturation), and at ss_hot_low (0.2 mV), sf_cold_low (18.8 mV) and tt_hot_low (45.3 mV). Where MZA is saturated, Rz gm6 spans 1.24 (ff_hot_high) to 1.81 (ss_cold_high). With the starved corners it spans 1.24 to 10.05. The worst corners are picked by this measurement and are the 1.35 V cold corners of every process, with fs_cold_low the worst, rather than the ss and ff names.

The zero never returns to the right half plane at the operating point. Rz gm6 is 1.21 at the least, at ff_hot_high with the output at vcm + 0.1 V. It falls lowest at fs_cold_low (-57 MHz by the formula, -78 MHz by the fit of finding 6), about 1.3 to 1.8 times the unity-gain frequency there (43.9 MHz). At that corner it does not hurt the phase margin (95 deg, finding 4). A left-half-plane zero that close to the crossing forms a pole-zero doublet with the pole at 1/(Rz Cc), which can leave a slow tail in the integrator's settling. That tail was not measured.

### 2. MZ is not in strong-inversion triode at the cold corners, and it saturates during the slew step

At DC, |VDS| of MZ is below 1 mV at every corner with the output at vcm and at vcm plus and minus 0.1 V, so the triode margin there equals VGS - VT. That margin is negative at four of the five 1.35 V cold corners and between -2.6 mV and +2.2 mV at sf_cold_low, and it is below 16 mV at every 1.65 V cold corner with the output at vcm. MZ then conducts only in weak inversion. Case `cases/op_mz56.sp` (run `/tmp/review15/op_mz56_all`).

During the slew bench's step, MZ carries the Miller current (up to 20.5 uA). Case `cases/slew_probe_mz56.sp` is `benches/slew.sp` with the same source, step and load, a 0.1 ns step and MZ probed. Run `python3 cases/run_case.py cases/slew_probe_mz56.sp cases/integrator_ota.mz56.spice --out /tmp/review15/slew_probe_mz56`. The effective source is the lower of x and cz, and VT is the model's vth of one MZ finger.

| Corner | Rz gm6 at vcm - 0.1 / vcm + 0.1 | VGS - VT at vcm - 0.1 / vcm / vcm + 0.1 (mV) | slew: least VGS - VT (mV) | slew: largest abs VDS (mV) | slew: least VGS - VT - abs VDS (mV) | largest MZ current (uA) | SR rise / fall (V/us) |
|---|---|---|---|---|---|---|---|
| typical | 1.55 / 1.47 | 28.0 / 29.6 / 31.1 | 22.9 | 14.2 | 17.1 | 17.8 | 19.7 / 22.4 |
| tt_cold_low | 3.41 / 3.15 | -30.9 / -29.2 / -27.6 | -33.1 | 29.2 | -44.0 | 18.9 | 20.0 / 28.1 |
| tt_cold_high | 1.66 / 1.55 | 8.7 / 10.5 / 12.1 | 4.7 | 14.7 | -1.1 | 19.9 | 20.8 / 23.7 |
| tt_hot_low | 1.50 / 1.43 | 62.2 / 63.9 / 65.5 | 56.1 | 14.4 | 49.9 | 15.5 | 18.1 / 20.6 |
| tt_hot_high | 1.36 / 1.30 | 72.9 / 74.4 / 75.9 | 66.6 | 13.2 | 60.8 | 15.9 | 18.6 / 21.1 |
| ss_cold_low | 7.25 / 6.57 | -62.6 / -60.6 / -58.9 | -62.6 | 61.1 | -89.8 | 18.6 | 22.8 / 45.4 |
| ss_cold_high | 1.88 / 1.75 | 4.1 / 6.0 / 7.7 | 0.5 | 16.9 | -5.9 | 20.0 | 20.5 / 23.6 |
| ss_hot_low | 1.78 / 1.69 | 50.9 / 52.6 / 54.2 | 45.0 | 17.1 | 37.9 | 15.5 | 17.8 / 20.4 |
| ss_hot_high | 1.46 / 1.40 | 69.4 / 71.0 / 72.5 | 63.4 | 14.5 | 57.1 | 16.0 | 18.4 / 20.9 |
| ff_cold_low | 2.13 / 1.99 | -9.1 / -7.5 / -5.9 | -12.9 | 18.2 | -19.9 | 19.2 | 20.3 / 23.5 |
| ff_cold_high | 1.48 / 1.39 | 13.0 / 14.6 / 16.2 | 8.6 | 12.9 | 3.4 | 19.8 | 21.0 / 23.9 |
| ff_hot_low | 1.34 / 1.27 | 70.1 / 71.7 / 73.5 | 63.9 | 12.6 | 58.3 | 15.6 | 18.4 / 20.9 |
| ff_hot_high | 1.26 / 1.21 | 76.7 / 78.2 / 79.7 | 70.3 | 12.0 | 64.8 | 15.9 | 19.0 / 21.4 |
| sf_cold_low | 1.98 / 1.82 | -2.6 / 0.2 / 2.2 | -5.7 | 17.6 | -11.8 | 19.9 | 19.8 / 23.1 |
| sf_cold_high | 1.57 / 1.45 | 12.5 / 15.2 / 17.1 | 9.1 | 14.1 | 4.0 | 20.5 | 20.5 / 23.6 |
| sf_hot_low | 1.35 / 1.29 | 72.8 / 74.6 / 76.3 | 66.7 | 13.3 | 60.9 | 16.0 | 18.1 / 20.6 |
| sf_hot_high | 1.30 / 1.24 | 77.9 / 79.6 / 81.2 | 71.6 | 12.9 | 66.0 | 16.4 | 18.6 / 21.0 |
| fs_cold_low | 10.51 / 9.60 | -79.5 / -78.0 / -76.5 | -79.7 | 84.1 | -118.4 | 18.9 | 26.3 / 56.7 |
| fs_cold_high | 1.82 / 1.71 | 2.6 / 4.1 / 5.6 | -1.4 | 15.6 | -7.7 | 19.2 | 20.8 / 23.8 |
| fs_hot_low | 1.95 / 1.83 | 41.1 / 42.9 / 44.9 | 35.7 | 18.0 | 28.4 | 15.4 | 18.4 / 20.9 |
| fs_hot_high | 1.44 / 1.38 | 68.5 / 69.9 / 71.4 | 62.4 | 13.7 | 56.4 | 15.7 | 19.1 / 21.5 |

MZ leaves triode (VGS - VT < |VDS|) during the step at 8 of 21 corners, every cold corner except ff_cold_high and sf_cold_high, which keep only 3.4 mV and 4.0 mV. At fs_cold_low and ss_cold_low it runs in weak-inversion saturation (|VDS| of 84 mV and 61 mV against VGS - VT of -80 mV and -63 mV), so it limits the Miller current instead of acting as a resistor. x then spikes by 44 mV at the falling edge, and the output drops faster than the tail current allows. This is why the slew bench's falling edge reads 56.7 V/us (own deck) and 50.4 V/us (sign-off bench) at fs_cold_low against 23.7 V/us for the plain Miller. The edge figure is a glitch of the decoupled branch, not real slewing. No limit fails by it, because the rows are minima, and the step settles without ringing in this run (overshoot below 0.01 mV). The waveform at fs_cold_low and typical is plotted by `cases/plot_slew.py` into `/tmp/review15/slew_cold.png` (not kept in the clone).

### 3. Start-up

Every corner starts. Case `cases/startup.sp` ramps vdd from 0 V at 1 us to the corner's supply at 11 us and runs to 40 us in unity feedback at vcm. Run `python3 cases/run_case.py cases/startup.sp cases/integrator_ota.mz56.spice --out /tmp/review15/startup_mz56` at all 21 corners. At 39.9 us, zg, the MZA current, MZ's VGS - VT and the supply current equal the operating point of finding 1 at every corner (for example fs_cold_low zg = 1.304 V and 0.50 uA, typical zg = 1.220 V and 1.19 uA), cz equals x, and vout is within 0.3 mV of vcm. The branch is a stack fed by the ideal IBIAS through M8 and MZA, so it has no second operating point of its own. This says nothing about start-up with a real bias source, which the benches do not contain. Note that the end state at the cold 1.35 V corners is the starved state of finding 1.

### 4. Phase margin and unity-gain bandwidth

Runs: `signoff sim signoff/integrator_ota.toml ac loop slew supply --schematic --out /tmp/review15/signoff_plain -j 3` with the committed netlist, and the same into `/tmp/review15/signoff_mz56` with `cases/integrator_ota.mz56.spice` at the build path. All 21 corners and the configuration's two MIM corners ran.

The schematic has no wiring. To judge against the allowance of the requirement file, `cases/add_wiring.py` adds it as lumped capacitors for this study only: x to vss 45 fF (x_ff less x_to_vout_ff), 35 fF x_to_vout_ff, mir 68 fF, tail 345 fF and vout 95 fF to vss. In the variant, the 35 fF is the MIM top plate's fringe, so it is placed from cz to vout (`cases/integrator_ota.mz56.wired_cz.spice`). A pessimistic copy keeps it from x to vout, bypassing Rz (`cases/integrator_ota.mz56.wired_x.spice`). Runs `/tmp/review15/signoff_plain_miller.wired`, `/tmp/review15/signoff_mz56.wired_cz` and `/tmp/review15/signoff_mz56.wired_x` (benches ac and loop).

| Corner | UGBW plain (MHz) | UGBW MZ | PM plain (deg) | PM MZ | UGBW plain wired | UGBW MZ wired | PM plain wired | PM MZ wired (cz) | PM MZ wired (x) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 30.91 | 30.38 | 65.73 | 70.22 | 28.89 | 28.46 | 62.85 | 67.46 | 66.95 |
| tt_cold_low | 34.54 | 34.63 | 66.35 | 76.57 | 32.31 | 32.44 | 63.47 | 73.75 | 72.66 |
| tt_cold_high | 35.57 | 35.01 | 66.13 | 70.94 | 33.25 | 32.79 | 63.25 | 68.17 | 67.63 |
| tt_hot_low | 26.64 | 26.13 | 64.47 | 68.94 | 24.89 | 24.48 | 61.51 | 66.10 | 65.58 |
| tt_hot_high | 27.41 | 26.90 | 64.21 | 68.24 | 25.62 | 25.17 | 61.23 | 65.40 | 64.92 |
| ss_cold_low | 34.53 | 38.81 | 66.03 | 88.35 | 32.29 | 36.12 | 63.09 | 85.03 | 82.64 |
| ss_cold_high | 35.69 | 35.20 | 65.74 | 71.34 | 33.35 | 32.93 | 62.80 | 68.51 | 67.88 |
| ss_hot_low | 26.53 | 26.08 | 64.13 | 69.58 | 24.79 | 24.41 | 61.10 | 66.68 | 66.06 |
| ss_hot_high | 27.44 | 26.94 | 63.76 | 68.22 | 25.63 | 25.19 | 60.73 | 65.31 | 64.79 |
| ff_cold_low | 34.37 | 33.94 | 66.75 | 72.83 | 32.17 | 31.80 | 63.95 | 70.12 | 69.46 |
| ff_cold_high | 35.29 | 34.69 | 66.58 | 70.76 | 33.01 | 32.52 | 63.77 | 68.06 | 67.59 |
| ff_hot_low | 26.82 | 26.30 | 64.86 | 68.75 | 25.07 | 24.64 | 61.96 | 65.98 | 65.53 |
| ff_hot_high | 27.48 | 26.97 | 64.68 | 68.37 | 25.71 | 25.25 | 61.78 | 65.59 | 65.15 |
| sf_cold_low | 34.87 | 34.40 | 66.37 | 72.23 | 32.60 | 32.21 | 63.46 | 69.41 | 68.78 |
| sf_cold_high | 35.92 | 35.36 | 66.16 | 70.76 | 33.58 | 33.08 | 63.23 | 67.95 | 67.44 |
| sf_hot_low | 27.08 | 26.58 | 64.18 | 68.30 | 25.29 | 24.87 | 61.14 | 65.39 | 64.92 |
| sf_hot_high | 27.87 | 27.35 | 63.97 | 67.97 | 26.03 | 25.59 | 60.93 | 65.05 | 64.59 |
| fs_cold_low | 33.48 | 43.85 | 66.77 | 95.30 | 31.33 | 40.49 | 63.99 | 91.34 | 88.38 |
| fs_cold_high | 34.51 | 34.03 | 66.50 | 71.60 | 32.31 | 31.89 | 63.72 | 68.93 | 68.35 |
| fs_hot_low | 26.47 | 26.03 | 64.97 | 70.68 | 24.77 | 24.40 | 62.12 | 67.95 | 67.30 |
| fs_hot_high | 27.29 | 26.78 | 64.68 | 68.82 | 25.52 | 25.08 | 61.81 | 66.07 | 65.58 |
| fs_hot_low_cap_high | 23.83 | 23.49 | 67.27 | 73.28 | 22.47 | 22.17 | 64.66 | 70.76 | 70.16 |
| ss_hot_high_cap_low | 30.56 | 29.91 | 60.99 | 65.14 | 28.28 | 27.74 | 57.68 | 61.99 | 61.44 |

No locked limit fails on the schematic in either version. The branch raises the worst phase margin by 4.2 deg (60.99 to 65.14 deg at ss_hot_high_cap_low), and by 4.3 deg with the wiring allowance (57.68 to 61.99 deg). With the allowance, the plain Miller misses the sizer's 5 deg phase-margin margin (57.68 against 60 deg) and the variant meets it (61.99, or 61.44 with the fringe on x). The gain is smaller than the proposal's 6 to 10 deg, which matches a right-half-plane zero near 400 MHz (finding 6) against a 28 MHz crossing. The unity-gain frequency falls by about 0.5 MHz at every corner where MZ is in its intended state (56 source junctions of MZ on x). The worst case goes from 23.83 to 23.49 MHz bare and from 22.47 to 22.17 MHz wired, so the 10% margin (22 MHz) is kept by 0.17 MHz. At ss_cold_low and fs_cold_low the branch is partly decoupled (finding 2), so the crossing rises to 38.8 and 43.9 MHz and the phase margin to 88 and 95 deg. That is compensation behaving differently from the design intent, not a margin.

The slew rows with the branch (same runs) are 16.87 V/us rising and 18.90 V/us falling at worst (fs_hot_low_cap_high), against 17.99 and 19.53 V/us for the plain Miller. Both meet 8 V/us and its 10% margin.

### 5. Supply current

Same runs as finding 4 (bench supply). The worst case rises from 141.60 uA to 142.90 uA at fs_hot_high. The branch adds 0.50 uA (fs_cold_low, starved) to 1.30 uA (fs_hot_high). The 150 uA limit is met. The sizer's supply margin (10% below the maximum, 135 uA) is already missed by the plain Miller at 14 of 23 corners, and with the branch at 16 of 23. The supply-current floor row (122.4 uA) is met at 132.48 uA (ss_cold_low).

### 6. Hand check of the zero (fails the 15% agreement)

Case `cases/zero_branch_mz56.sp` on `cases/integrator_ota.mz56.xport.spice`, which is the variant with x brought out as a port. The deck finds the unity-feedback operating point, then holds x and vout at their operating values through 1 mOhm switches, drives x with 1 V AC and reads the current into the held output, which is M6's current less the Miller branch's. It prints 1/(2 pi Cc (1/gm6 - Rz)) from the first operating point. `cases/fit_zero.py` fits (a0 + a1 s)/(1 + b1 s) to the ratio between 1 MHz and 100 MHz, and between 1 MHz and 300 MHz, and reads the zero as -a0/a1. The same deck with Rz = 0 on the plain Miller (`cases/zero_branch_plain.sp`, `cases/integrator_ota.plain_miller.xport.spice`) checks the method. Runs `/tmp/review15/zero_mz56` and `/tmp/review15/zero_plain` at 8 corners, read with `.venv/bin/python cases/fit_zero.py FOLDER`.

| Corner | Formula, MZ (MHz) | Fit 1 to 100 MHz | Error | Fit 1 to 300 MHz | Formula, plain | Fit, plain | Error |
|---|---|---|---|---|---|---|---|
| typical | -893.7 | -1607.4 | +80% | -1766.1 | 457.1 | 402.3 | -12.0% |
| tt_cold_low | -228.8 | -280.4 | +23% | -340.1 | 521.0 | 456.7 | -12.3% |
| ss_cold_low | -87.1 | -109.1 | +25% | -205.4 | 513.3 | 449.8 | -12.4% |
| ss_hot_high | -870.7 | -1678.1 | +93% | -1907.9 | 378.0 | 333.8 | -11.7% |
| ff_cold_high | -1240.9 | -2725.1 | +120% | -2953.9 | 536.9 | 470.7 | -12.3% |
| ff_hot_high | -1657.6 | -11446.5 | +591% | -15833.2 | 393.0 | 347.1 | -11.7% |
| sf_hot_high | -1427.2 | -6370.2 | +346% | -7987.2 | 383.3 | 338.0 | -11.8% |
| fs_cold_low | -57.4 | -78.3 | +36% | -222.3 | 519.6 | 456.2 | -12.2% |

The hand check fails at every corner checked. The formula and the AC run agree on the sign of the zero (left half plane) but not on its place, by +23% to +591%. The plain Miller's fit gives a1 = -0.744 pF against Cc = 0.659 pF, so about 86 fF of M6's gate-drain capacitance sits directly from x to vout. With the nulling device the first-order term becomes Cc (Rz gm6 - 1) - Cgd6, which at Rz gm6 = 1.5 is 0.33 pF less 0.09 pF, so the zero is very sensitive to Cgd6 and the branch's junctions, and the formula without them cannot hold it within 15%. The proposal's design equation needs that term (and the layout's x-to-vout wiring) before Rz gm6 can be set by it.

### 7. Noise and supply rejection

Runs `signoff sim signoff/integrator_ota.toml noise psrr --schematic --out /tmp/review15/signoff_np_plain_miller -j 3` and the same into `/tmp/review15/signoff_np_mz56`. The input noise at 10 kHz is unchanged to the printed digits (414.27 to 670.06 nV/rtHz) and so is the supply rejection (25.12 to 31.85 dB). Rz's noise is not visible at 10 kHz. Both stretch rows miss by far in both versions, which is the state of the committed design and not a finding against the branch.

## Points of the proposal against the plan and the requirements

- Devices. The branch uses only nfet_01v8_lvt and pfet_01v8_lvt, and CC stays on cap_mim_m3_1, as the plan and the issue ask.
- Headroom. The plan's rule VDS >= VDSAT + 50 mV for every device at every corner fails for MZA at 8 corners (finding 1). The proposal gives no headroom analysis for zg at 1.35 V. The stack VGS(MZR) + VGS(MZG) under MZA is the cause.
- Triode claim. The proposal calls MZ a triode device. With MZG's overdrive at 1.25 uA in W/L = 1, MZ runs at VGS - VT of 30 mV at typical and below zero at the 1.35 V cold corners, so it is a weak-inversion channel at DC and saturates during the slew step at the cold corners (finding 2).
- Size. Rz gm6 = 1.5 takes 56 fingers of 1 um x 0.5 um, not the "chosen" small device the table implies. Its 56 source strips load x (the unity-gain frequency drops by about 0.5 MHz) and its drain strips load cz.
- Phase cost. The proposal's 6 to 10 deg for the zero is larger than the 4.2 deg measured (finding 4).
- Supply. The proposal's 1.25 uA is right at typical (1.19 uA). The sizer's 10% supply margin is already spent by the committed design (finding 5).
- Layout. The proposal places MZ beside the capacitor's top-plate contact. The requirement's x_to_vout allowance (35 fF) is the top plate's fringe, so in the layout it must stay on cz. Any x wiring that runs along vout bypasses Rz. In the pessimistic case that costs 0.55 deg (finding 4). The plan's wiring allowance has no entry for the new node cz, and the sizer has no model of the branch, so `sizing.toml`, the netlist and layout generators and LVS need it before the comparison after extraction that the plan asks for.
- Noise. MZ's thermal noise adds nothing visible at 10 kHz (finding 7).

## What was not run

- No extracted netlist. The branch has no layout, so the plan's comparison after extraction could not be made. The wiring allowance was modelled by lumped capacitors instead (finding 4).
- The offset, swing, vcm_load and modulator benches were not run. MZ carries no DC current, so offset and gain should not move, but that is not shown.
- Own decks (operating point, probed slew, start-up) ran at the 21 locked corners, without the two MIM corners of the configuration. The hand check ran at 8 corners only.
- Whether Rz gm6 falls below 1 during the large-signal step (a transient right-half-plane zero) was not measured. Only the operating point at vcm and at vcm plus and minus 0.1 V was.
- Settling of the doublet at fs_cold_low (zero near 57 to 78 MHz) was not measured.
- Start-up with a real bias source, and mismatch between MZR and M6 or MZG and MZ, were not run.
- No redesign of the branch was tried (for example a lower-headroom gate bias or a smaller MZG ratio). That is outside a review.

## Files

| Path | Contents |
|---|---|
| `cases/make_variant.py` | adds the branch to the committed netlist |
| `cases/add_wiring.py` | adds the wiring allowance as lumped capacitors |
| `cases/run_case.py`, `cases/headers/` | corner runner with the sign-off runner's kit headers |
| `cases/integrator_ota.*.spice` | plain, variant, wired and x-port netlists |
| `cases/op_mz12.sp`, `cases/op_mz56.sp`, `cases/op_null.sp` | operating point at vcm and vcm plus and minus 0.1 V |
| `cases/slew_probe.sp`, `cases/slew_probe_mz56.sp`, `cases/plot_slew.py` | slew step with MZ probed |
| `cases/startup.sp` | vdd ramp from 0 V |
| `cases/zero_branch*.sp`, `cases/fit_zero.py` | hand check of the zero |
