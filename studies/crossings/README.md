# Crossing corners

The study runs each OTA of the modulator at crossings of the kit's MIM corners with its process
corners, which the locked corners leave out. The first block, `integrator_ota`, is described first,
and the second block, `relaxed_ota`, has a section of its own at the end.

The OTA holds four MIM capacitors (`sky130_fd_pr__cap_mim_m3_1`): the Miller capacitor CC1 and the
bias filter CBF1 (20 um x 20 um each), the vcm buffer's CFF1 (4 um x 4 um) and the vcm pin's CP1
(15 um x 15 um). None of the 21 locked corners of `signoff/integrator_ota.limits.toml` sets `cap`,
so sign-off simulates these capacitors at typical only. `crossings.py` runs the block's shortest
bench, and the `loop` and `ac` testbenches that the Miller capacitor moves, with the MIM at typical,
high and low against ss, ff, sf and fs transistors at -40 C and 125 C and at 1.35 V and 1.65 V, on
the RC-extracted netlist and on the schematic. The crossings that the specification's ranges allow
(ss, -40 C, 1.35 V and ff, 125 C, 1.35 V, each with the MIM high and low) are among these points.

These runs are not a sign-off. Only `signoff run` gives SIGNOFF PASS, and its locked corners do not
set `cap`.

## How the kit selects the MIM corner

Both model libraries of the kit set the MIM capacitance in the passive files that a library section
includes, and only the sections with typical transistors include the high or low files. No section
pairs ss, ff, sf or fs transistors with a MIM corner.

| Library | Sections and files | MIM parameters (typical, high, low) |
|---|---|---|
| `libs.tech/ngspice/sky130.lib.spice` | tt, ss, ff, sf and fs include `r+c/res_typical__cap_typical__lin.spice`; ll and hl include `r+c/res_*__cap_low__lin.spice`; hh and lh include `r+c/res_*__cap_high__lin.spice` | `camimc` 2.00, 2.231, 1.778 fF/um2 and `cpmimc` 0.19, 0.35, 0.03 fF/um (lines 7 and 8 of each `__lin` file) |
| `libs.tech/combined/sky130.lib.spice` | tt, ss, ff, sf and fs include `continuous/parameters_cap_nom.spice` (line 139 in ss, 112 in ff); ll and hl include `parameters_cap_low.spice` (lines 193, 247); hh and lh include `parameters_cap_high.spice` (lines 220, 274) | `sw_cap_mim_ca` 2.00, 2.23, 1.78 fF/um2 and `sw_cap_mim_dw` 0.150, 0.245, 0.055 um (lines 20 and 21) |

In the ngspice library, `camimc` and `cpmimc` are read by the subcircuit in
`libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice`, which every process section
reaches through `corners/*.spice`, `all.spice` (line 58) and
`capacitors/sky130_fd_pr__model__cap_mim.model.spice`. Its plate edge also moves with `tol_m3` of the
resistor file (`r+c/res_*__cap_*.spice`, line 10: 0, -0.0455 um in hh, +0.0455 um in ll). The
combined library, which `ansatz_sizer/spice.py` and `signoff` load, has its own subcircuit in
`continuous/models_capacitors.spice` (lines 101 to 111), with C = `sw_cap_mim_ca` (w + dw)(l + dw).

The two libraries agree on the Miller capacitor:

| MIM | Combined library, ngspice | ngspice library, from its formula |
|---|---|---|
| typical | 812.0 fF | 813.2 fF |
| high | 914.0 fF (+12.6 %) | 914.0 fF |
| low | 715.9 fF (-11.8 %) | 715.1 fF |

To cross a MIM corner with a process corner, the script expands the process section of the combined
library and puts the four passive files of the hh section (MIM high) or the ll section (MIM low) in
place of its own: `parameters_res_*`, `parameters_cap_*`, `rescap/res_*__cap_*` and its `__lin`
file. Resistance moves with the MIM, as the kit's sections do and as `signoff` requires for a
sky130 corner that sets `cap`. The block has no kit resistor and the continuous MIM model reads no
resistor parameter, so only the four MIM capacitors change. The extracted wiring resistors and
capacitors are plain elements and do not move with either corner.

## Running the study

From the root of a clone of the repository:

    python3 studies/crossings/crossings.py [--config signoff/CELL.toml] [-j JOBS] [STEP ...]

Without steps, every step runs in order. `--config` names the cell's sign-off configuration
(`signoff/integrator_ota.toml` by default, `signoff/relaxed_ota.toml` for the second block), from which
the script takes the cell, its locked limits file and its benches. The `build` step runs `make venv`,
builds the cell's views from its committed sizing (`ansatz-sizer run --requirement ... --from-sizing`,
as `make views` does) and runs `signoff extract` on the configuration, so a fresh clone needs Python,
ngspice, Magic and `signoff`, and `make venv` needs the network the first time. Everything is written
below `build/studies/crossings/CELL/`, and at most `-j` ngspice runs go at once (3 by default).

| Step | Writes | What it does |
|---|---|---|
| `build` | `build/` of the flow | the schematic netlist, the layout and the extracted netlist |
| `time` | `timing.csv` | each bench of the configuration once at typical on the extracted netlist, one at a time |
| `capacitance` | `capacitance.csv` | every MIM's capacitance from ngspice at each MIM corner, against ca (w + dw)(l + dw) from the kit's file (must agree within 0.1 %) |
| `crossings` | `crossings.csv` | the shortest bench, `loop`, `ac` and `slew` at ss and ff, MIM typical, high and low, on both netlists |
| `skewed` | `skewed.csv` | the same at sf and fs |
| `compare` | `compare.csv` | `signoff sim` of the same benches at ss, -40 C, 1.35 V with res and cap high and at ff, 125 C, 1.35 V with res and cap low, against the study's own extracted runs (must agree within 0.2 %) |
| `report` | `table.md` | the results table, the least margin of each row and every miss |

A failed run is listed in its CSV file and ends the script with an error. The `slew` bench joined the
crossings with the second block, and the first block's results below were made before, with `supply`,
`loop` and `ac` only, by the full flow of `make run` in the `build` step.

## Shortest bench

Each bench once at typical on the extracted netlist, one run at a time on a shared machine:

| Bench | Wall time | CPU time | Runs a corner at sign-off | CPU time a corner |
|---|---|---|---|---|
| supply | 5.7 s | 5.7 s | 1 | 5.7 s |
| psrr | 5.9 s | 5.9 s | 1 | 5.9 s |
| noise | 6.6 s | 6.6 s | 1 | 6.6 s |
| swing | 10.5 s | 10.5 s | 1 | 10.5 s |
| ac | 11.3 s | 11.3 s | 1 | 11.3 s |
| loop | 14.1 s | 14.1 s | 1 | 14.1 s |
| slew | 31.3 s | 31.3 s | 1 | 31.3 s |
| modulator | 48.0 s | 48.0 s | 1 | 48.0 s |
| vcm_load | 74.0 s | 74.0 s | 1 | 74.0 s |
| offset | 5.9 s | 5.9 s | 30 | 177.7 s |

The offset bench is one run here, but sign-off draws 30 mismatch samples of it at every corner. The
supply, psrr and noise benches took 6 s to 8 s in the three timings made for this study, most of it
the operating point of the extracted netlist, and their order changed between timings (psrr came
first once). The supply bench is the operating point alone, so it is taken as the shortest bench,
and the script stops if a later timing shows another bench shorter by more than 15 %.

## Results

The figures below come from one run of

    python3 studies/crossings/crossings.py

in a clean clone of commit 7485a08, on 2026-12-24, on the one-row layout and the sizing of that
commit. The block has since been resized on the finger model and laid out for matching, and the
study was not run again on it. Its two crossings with the least margin are now corners of
`signoff/integrator_ota.toml` (`fs_hot_low_cap_high` and `ss_hot_high_cap_low`), and the README's
section "Crossing corners" gives what changed.

Each cell holds the figure on the extracted netlist, then the figure on the schematic. The gain and
the supply current do not move with the MIM corner.

| Corner | MIM | Gain (dB) | UGBW (MHz) | Phase margin (deg) | Supply current (uA) |
|---|---|---|---|---|---|
| ss_cold_low | typical | 62.67 / 62.22 | 30.65 / 31.66 | 62.76 / 67.03 | 130.59 / 127.24 |
| ss_cold_high | typical | 62.96 / 62.51 | 31.61 / 32.59 | 62.47 / 66.85 | 134.53 / 130.91 |
| ss_hot_low | typical | 64.42 / 64.14 | 23.09 / 24.18 | 61.06 / 64.52 | 130.28 / 128.02 |
| ss_hot_high | typical | 64.81 / 64.51 | 23.82 / 24.84 | 60.73 / 64.32 | 133.53 / 130.98 |
| ss_cold_low | high | 62.67 / 62.22 | 27.80 / 28.49 | 65.06 / 69.08 | 130.59 / 127.24 |
| ss_cold_high | high | 62.96 / 62.51 | 28.68 / 29.33 | 64.78 / 68.92 | 134.53 / 130.91 |
| ss_hot_low | high | 64.42 / 64.14 | 20.95 / 21.77 | 63.48 / 66.77 | 130.28 / 128.02 |
| ss_hot_high | high | 64.81 / 64.51 | 21.62 / 22.37 | 63.15 / 66.57 | 133.53 / 130.98 |
| ss_cold_low | low | 62.67 / 62.22 | 33.88 / 35.34 | 60.11 / 64.59 | 130.59 / 127.24 |
| ss_cold_high | low | 62.96 / 62.51 | 34.94 / 36.35 | 59.81 / 64.42 | 134.53 / 130.91 |
| ss_hot_low | low | 64.42 / 64.14 | 25.52 / 26.96 | 58.29 / 61.88 | 130.28 / 128.02 |
| ss_hot_high | low | 64.81 / 64.51 | 26.30 / 27.68 | 57.95 / 61.68 | 133.53 / 130.98 |
| ff_cold_low | typical | 62.99 / 62.75 | 30.00 / 30.74 | 63.65 / 67.77 | 131.71 / 126.03 |
| ff_cold_high | typical | 63.23 / 63.00 | 30.78 / 31.50 | 63.45 / 67.66 | 135.30 / 129.31 |
| ff_hot_low | typical | 63.35 / 63.24 | 23.05 / 23.91 | 61.77 / 65.16 | 133.68 / 129.35 |
| ff_hot_high | typical | 63.96 / 63.80 | 23.62 / 24.47 | 61.57 / 65.04 | 136.76 / 132.17 |
| ff_cold_low | high | 62.99 / 62.75 | 27.20 / 27.64 | 65.90 / 69.79 | 131.71 / 126.03 |
| ff_cold_high | high | 63.23 / 63.00 | 27.90 / 28.34 | 65.71 / 69.67 | 135.30 / 129.31 |
| ff_hot_low | high | 63.35 / 63.24 | 20.90 / 21.53 | 64.14 / 67.35 | 133.68 / 129.35 |
| ff_hot_high | high | 63.96 / 63.80 | 21.43 / 22.02 | 63.95 / 67.25 | 136.76 / 132.17 |
| ff_cold_low | low | 62.99 / 62.75 | 33.18 / 34.33 | 61.07 / 65.40 | 131.71 / 126.03 |
| ff_cold_high | low | 63.23 / 63.00 | 34.05 / 35.18 | 60.85 / 65.28 | 135.30 / 129.31 |
| ff_hot_low | low | 63.35 / 63.24 | 25.49 / 26.68 | 59.05 / 62.58 | 133.68 / 129.35 |
| ff_hot_high | low | 63.96 / 63.80 | 26.10 / 27.28 | 58.84 / 62.45 | 136.76 / 132.17 |
| sf_cold_low | typical | 60.28 / 60.98 | 31.04 / 32.14 | 63.12 / 67.37 | 131.47 / 127.40 |
| sf_cold_high | typical | 60.66 / 61.30 | 31.95 / 33.06 | 62.87 / 67.21 | 135.39 / 131.03 |
| sf_hot_low | typical | 63.35 / 63.53 | 23.65 / 24.68 | 60.98 / 64.54 | 130.97 / 128.03 |
| sf_hot_high | typical | 63.61 / 63.80 | 24.23 / 25.30 | 60.78 / 64.39 | 133.97 / 130.88 |
| sf_cold_low | high | 60.28 / 60.98 | 28.17 / 28.91 | 65.37 / 69.39 | 131.47 / 127.40 |
| sf_cold_high | high | 60.66 / 61.30 | 29.00 / 29.77 | 65.14 / 69.24 | 135.39 / 131.03 |
| sf_hot_low | high | 63.35 / 63.53 | 21.47 / 22.23 | 63.38 / 66.77 | 130.97 / 128.03 |
| sf_hot_high | high | 63.61 / 63.80 | 21.99 / 22.79 | 63.20 / 66.63 | 133.97 / 130.88 |
| sf_cold_low | low | 60.28 / 60.98 | 34.29 / 35.85 | 60.54 / 64.98 | 131.47 / 127.40 |
| sf_cold_high | low | 60.66 / 61.30 | 35.30 / 36.90 | 60.27 / 64.81 | 135.39 / 131.03 |
| sf_hot_low | low | 63.35 / 63.53 | 26.11 / 27.50 | 58.23 / 61.93 | 130.97 / 128.03 |
| sf_hot_high | low | 63.61 / 63.80 | 26.76 / 28.20 | 58.01 / 61.76 | 133.97 / 130.88 |
| fs_cold_low | typical | 63.64 / 62.77 | 28.94 / 29.77 | 63.84 / 67.80 | 130.83 / 126.08 |
| fs_cold_high | typical | 63.96 / 63.08 | 29.82 / 30.53 | 63.54 / 67.67 | 134.51 / 129.42 |
| fs_hot_low | typical | 63.12 / 62.79 | 22.59 / 23.51 | 62.10 / 65.49 | 135.20 / 131.54 |
| fs_hot_high | typical | 64.37 / 63.69 | 23.28 / 24.06 | 61.79 / 65.27 | 138.72 / 134.54 |
| fs_cold_low | high | 63.64 / 62.77 | 26.22 / 26.77 | 66.09 / 69.82 | 130.83 / 126.08 |
| fs_cold_high | high | 63.96 / 63.08 | 27.03 / 27.44 | 65.81 / 69.70 | 134.51 / 129.42 |
| fs_hot_low | high | 63.12 / 62.79 | 20.48 / 21.16 | 64.46 / 67.68 | 135.20 / 131.54 |
| fs_hot_high | high | 64.37 / 63.69 | 21.11 / 21.65 | 64.17 / 67.46 | 138.72 / 134.54 |
| fs_cold_low | low | 63.64 / 62.77 | 32.05 / 33.25 | 61.24 / 65.43 | 130.83 / 126.08 |
| fs_cold_high | low | 63.96 / 63.08 | 33.00 / 34.10 | 60.93 / 65.27 | 134.51 / 129.42 |
| fs_hot_low | low | 63.12 / 62.79 | 24.98 / 26.23 | 59.38 / 62.92 | 135.20 / 131.54 |
| fs_hot_high | low | 64.37 / 63.69 | 25.75 / 26.85 | 59.05 / 62.67 | 138.72 / 134.54 |

## Rows against the limits

The figures were compared with every row of `signoff/integrator_ota.limits.toml` and
`signoff/integrator_ota.toml` whose bench was run: gain, unity_gain_bandwidth, phase_margin,
supply_current and the project row supply_current_floor.

| Row | Limit | Netlist | Worst | Corner | MIM | Margin |
|---|---|---|---|---|---|---|
| gain | min 60 dB | extracted | 60.28 | sf_cold_low | typical, high, low | 0.28 |
| gain | min 60 dB | schematic | 60.98 | sf_cold_low | typical, high, low | 0.98 |
| unity_gain_bandwidth | min 20 MHz | extracted | 20.48 | fs_hot_low | high | 0.48 |
| unity_gain_bandwidth | min 20 MHz | schematic | 21.16 | fs_hot_low | high | 1.16 |
| phase_margin | min 55 deg | extracted | 57.95 | ss_hot_high | low | 2.95 |
| phase_margin | min 55 deg | schematic | 61.68 | ss_hot_high | low | 6.68 |
| supply_current | max 150 uA | extracted | 138.72 | fs_hot_high | typical, high, low | 11.28 |
| supply_current | max 150 uA | schematic | 134.54 | fs_hot_high | typical, high, low | 15.46 |
| supply_current_floor | min 114.6 uA | extracted | 130.28 | ss_hot_low | typical, high, low | 15.68 |
| supply_current_floor | min 114.6 uA | schematic | 126.03 | ff_cold_low | typical, high, low | 11.43 |

No crossing misses any of these rows, on the extracted netlist or on the schematic. The MIM corner
moves the unity-gain bandwidth and the phase margin against each other. The high MIM takes the
bandwidth down to 20.48 MHz at fs, 125 C, 1.35 V (0.48 MHz above the row), and the low MIM takes the
phase margin down to 57.95 deg at ss, 125 C, 1.65 V (2.95 deg above the row), both after extraction.
At ss, -40 C, 1.35 V the extracted block gives 27.80 MHz and 65.06 deg with the MIM high and
33.88 MHz and 60.11 deg with the MIM low. At ff, 125 C, 1.35 V it gives 20.90 MHz and 64.14 deg, and
25.49 MHz and 59.05 deg.

The `compare` step gave the same figures through `signoff sim` to within 0.005 deg and 0.001 MHz.
The schematic figures at typical MIM agree with `designs/integrator_ota/verification.md` at the 16
corners they share to within 0.01, its last digit. An earlier run of the same steps, on an extraction
made before the final `build` step, gave every figure of the table to within 0.01 of this one.

## Not run here

- The `slew`, `vcm_load` and `modulator` benches also depend on the MIM capacitors (CC1 sets the
  slew rate, CP1, CFF1 and CBF1 sit on the vcm path), but they were not run at the crossings. The
  rows slew_rise, slew_fall, vcm_settling and modulator_sqndr are therefore not judged here.
- The swing bench (rows gain_at_step_low and gain_at_step_high) was not run. Its figures are DC
  gains, which the MIM corner does not move, as the gain column shows.
- The offset, noise and psrr benches were not run at the crossings.
- The wiring capacitance of the extracted netlist stays as extracted at every MIM corner.

## relaxed_ota

The second integrator's OTA is drawn by the same generator and holds the same four MIM capacitors,
with a smaller Miller capacitor: CC1 (17 um x 17 um, 588.2 fF typical, 663.2 fF high, 517.8 fF low),
CBF1 (20 um x 20 um), CFF1 (4 um x 4 um) and CP1 (15 um x 15 um). None of the 21 locked corners of
`signoff/relaxed_ota.limits.toml` sets `cap`, and `signoff/relaxed_ota.toml` adds the first block's two
crossings (`fs_hot_low_cap_high` and `ss_hot_high_cap_low`). The study ran every step on the
committed sizing of 779a5a0 (placement variant 3), outside CI, with

    .venv/bin/python studies/crossings/crossings.py --config signoff/relaxed_ota.toml -j 6

at commit 82879b7 on 2026-12-25, in 17 min 32 s on 8 cores beside a test run on two. 384 ngspice
runs for the crossings and the skewed corners gave no failed run. The `compare` step then stopped the
run: through `signoff sim` the falling slew rate at ss, -40 C, 1.35 V with the MIM high came out
9.8232 V/us against the study's 9.8863 V/us, 0.64 % apart and past the step's 0.02 V/us. The other
eleven figures of that step agreed to the printed digits or within 0.14 %. The `report` step was run
alone on the same runs afterwards (`crossings.py --config signoff/relaxed_ota.toml report`). The
whole output of both is kept in `recorded_relaxed_ota.txt` (generated, with the commands and commit
in its header). An earlier run at 844c019, on the sizing before 779a5a0, found no miss either and is
in the git history of that file.

### Crossings of the specification's ranges

The crossings that the specification's ranges allow, slow and cold and fast and hot at 1.35 V, gave
these figures (extracted netlist, then schematic):

| Corner | MIM | Gain (dB) | UGBW (MHz) | Phase margin (deg) | Slew rise (V/us) | Slew fall (V/us) | Supply (uA) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.35 V | typical | 62.66 / 62.65 | 16.59 / 17.71 | 62.50 / 64.82 | 9.87 / 10.77 | 11.05 / 10.46 | 44.02 / 43.93 |
| ss, -40 C, 1.35 V | high | 62.66 / 62.65 | 14.98 / 15.87 | 64.75 / 66.97 | 9.07 / 9.82 | 9.89 / 9.35 | 44.02 / 43.93 |
| ss, -40 C, 1.35 V | low | 62.66 / 62.65 | 18.43 / 19.84 | 59.86 / 62.32 | 10.76 / 11.84 | 12.40 / 11.79 | 44.02 / 43.93 |
| ff, 125 C, 1.35 V | typical | 63.91 / 63.92 | 12.93 / 13.80 | 60.31 / 62.55 | 9.30 / 10.15 | 9.53 / 9.95 | 46.33 / 46.27 |
| ff, 125 C, 1.35 V | high | 63.91 / 63.92 | 11.68 / 12.38 | 62.72 / 64.84 | 9.11 / 9.40 | 9.00 / 9.29 | 46.33 / 46.27 |
| ff, 125 C, 1.35 V | low | 63.91 / 63.92 | 14.36 / 15.46 | 57.53 / 59.85 | 10.12 / 11.13 | 10.61 / 11.09 | 46.33 / 46.27 |
| Limit | | 50 or more | 10 or more | 55 or more | 4 or more | 4 or more | 50 or less |

Every one of them meets every relaxed limit on both netlists. The least margin among them is the
phase margin at ff, 125 C, 1.35 V with the MIM low, 57.53 deg after extraction.

### Rows against the limits

Over all 48 crossings (ss, ff, sf and fs, -40 C and 125 C, 1.35 V and 1.65 V, MIM typical, high and
low), the worst figure of each row whose bench was run:

| Row | Limit | Netlist | Worst | Corner | MIM | Margin |
|---|---|---|---|---|---|---|
| gain | min 50 dB | extracted | 60.70 | sf_cold_low | typical, high, low | 10.70 |
| gain | min 50 dB | schematic | 60.69 | sf_cold_low | typical, high, low | 10.69 |
| unity_gain_bandwidth | min 10 MHz | extracted | 11.57 | ss_hot_low | high | 1.57 |
| unity_gain_bandwidth | min 10 MHz | schematic | 12.28 | ss_hot_low | high | 2.28 |
| phase_margin | min 55 deg | extracted | 56.62 | ss_hot_high | low | 1.62 |
| phase_margin | min 55 deg | schematic | 59.01 | ss_hot_high | low | 4.01 |
| slew_rise | min 4 V/us | extracted | 8.65 | sf_hot_low | high | 4.65 |
| slew_rise | min 4 V/us | schematic | 9.04 | ss_hot_low | high | 5.04 |
| slew_fall | min 4 V/us | extracted | 8.53 | sf_hot_low | high | 4.53 |
| slew_fall | min 4 V/us | schematic | 8.75 | sf_hot_low | high | 4.75 |
| supply_current | max 50 uA | extracted | 48.29 | fs_hot_high | typical, high, low | 1.71 |
| supply_current | max 50 uA | schematic | 48.23 | fs_hot_high | typical, high, low | 1.77 |
| supply_current_floor | min 40.3 uA | extracted | 44.02 | ss_cold_low | typical, high, low | 3.72 |
| supply_current_floor | min 40.3 uA | schematic | 43.93 | ss_cold_low | typical, high, low | 3.63 |

No crossing misses any of these rows, on the extracted netlist or on the schematic, so no row goes
into `signoff/pending`. As on the first block, the high MIM sets the least bandwidth and slew rate
and the low MIM the least phase margin, and the gain and supply current do not move with the MIM.

Three crossings that sign-off does not run lie below its worst corner after extraction. Sign-off on
the tree of c1321b0 gives 11.63 MHz of UGBW and 9.18 V/us of falling slew at `fs_hot_low_cap_high`
and 9.05 V/us of rising slew at ss_hot_low. The study gives 11.57 MHz at ss, 125 C, 1.35 V with the
MIM high, and 8.65 and 8.53 V/us at sf, 125 C, 1.35 V with the MIM high. All keep 15 % or more of
margin. The phase margin's worst, 56.62 deg at ss, 125 C, 1.65 V with the MIM low, is a crossing that
sign-off runs, and both give the same figure.

The `slew`, `loop` and `ac` benches are the binding rows that the MIM moves. As for the first block,
the `vcm_load_second`, swing, offset, noise and psrr benches were not run at the crossings, so the
rows vcm_settling, gain_at_step_low, gain_at_step_high, input_offset and the stretch rows are not
judged here.
