# Plain-Miller attempts

These attempts size the plain Miller block (CC between x and vout, no nulling device) and check each sizing on the schematic with ngspice at the 21 locked corners. They show how much margin the block keeps on input offset, phase margin and supply together. Every run was made in a separate clone at commit 11830c6 with no change to a committed file. The sizing files, grids, requirement copies, predictions and tables are under `attempts/`, and the run folders were kept outside the repository and are not committed.

## What binds

Phase margin binds, at ss, 125 C, 1.65 V with the MIM at its low corner, and the sizer never gives that row up. Offset is mostly set by the mirror. The committed mirror (8 fingers of 1 um at L 0.5 um, 4 um2) gives a predicted mirror term of about 4.9 mV sigma against 2.6 mV for the pair (5.55 mV in all at typical). A larger pair or mirror loads x and the tail, so the non-dominant pole comes down. To get the bandwidth back, Cc and the tail current must grow, which spends the supply margin. Over the wider grid, with every margin spent (supply at 150 uA, UGBW at 20 MHz, PM at 55 deg), the best predicted phase margin falls as the offset bound tightens:

| Offset bound, predicted worst (mV) | Candidates meeting gain, UGBW, slew, supply, headroom | Best exact PM, MIM low (deg) | Its offset (mV) | Pair L/nf | Mirror L/nf | M5 nf | M6 L/nf | Cc | Worst IDD (uA) |
|---|---|---|---|---|---|---|---|---|---|
| 17.5 | 12245 | 59.42 | 14.77 | 1.0/24 | 0.5/16 | 38 | 0.35/143 | 20 x 1 | 145.5 |
| 14 | 10901 | 58.28 | 12.56 | 1.0/24 | 0.75/16 | 38 | 0.35/145 | 20 x 1 | 145.5 |
| 12 | 9543 | 57.10 | 11.30 | 1.0/24 | 1.0/16 | 38 | 0.35/132 | 20 x 1 | 145.5 |
| 10 | 7404 | 55.05 | 9.26 | 1.0/48 | 1.0/16 | 40 | 0.35/124 | 22 x 1 | 147.0 |
| 9 | 6144 | 53.76 | 8.82 | 0.75/64 | 1.0/16 | 37 | 0.5/128 | 22 x 1 | 145.1 |
| 8 | 4705 | 52.42 | 7.76 | 1.0/48 | 1.5/16 | 40 | 0.35/111 | 22 x 1 | 147.0 |
| 7 | 3123 | 49.00 | 6.85 | 1.0/64 | 1.5/24 | 38 | 0.35/195 | 22 x 1 | 145.7 |
| 6.15 | 1673 | 46.18 | 6.14 | 0.75/96 | 2.0/16 | 36 | 0.5/100 | 22 x 1 | 144.4 |

All of these use M7 with 160 fingers and M8 with 4. Each row is the best of the five candidates with the highest screened PM within the bound, checked with the exact nodal prediction. That prediction can put the UGBW slightly under 20 MHz (19.4 to 19.9 MHz) where the screen let it pass. The table comes from `attempts/tools/frontier.py`, which repeats the search's screen on the attempt 2 grid at the committed reference level and is written to `attempts/frontier/frontier.json` (1 min 51 s on 3 cores). The step row `gain_at_step_low` is not met by any of them, and the step rows were left out of the table.

In the sizer's own prediction, offset and phase margin cannot both be met. The 8 mV offset limit costs 2.6 deg under the 55 deg PM row, and the 6.15 mV goal (8 mV with the 30% margin) costs 8.8 deg. The sizer predicts PM about 4 deg below the schematic figure at nom MIM (attempts 1, 3 and 4 below) and 7 to 8 deg below it with the MIM low. On the schematic, the probe's sizing (attempt 4) meets both rows, with 57.4 deg and 6.83 mV. The phase margin with the MIM low and after extraction was not run for it. On the committed block that crossing lost 5.3 deg from the schematic at nom (63.8 to 58.5 deg, README, section "Figures"). If the probe sizing lost as much, it would come out near 52 deg, under the row.

The search is not what stops the wider grid (attempt 2) from moving. With the committed spend order, the offset margin is spent before phase margin. Once offset is given up, its goal equals its limit, so `misses_of` divides its shortfall by the 1e-9 floor of the span. The ranking of the rows given up then sorts by offset alone, so the sizer already picks the least-offset candidate that meets PM, UGBW, gain and supply. That candidate is the committed sizing again. When the offset margin is held (attempt 3), its span is 1.85 mV, so the ranking adds offset and the step-row shortfalls on comparable scales. It then picks a sizing with a slightly worse offset (17.5 mV predicted) and a worse step gain. Holding the margin therefore gives nothing up first. Offset is still the row that goes, and it goes further.

## Method

| Step | Command (from this folder, each under `taskset -c 0-2`) | Output |
|---|---|---|
| Tables | `.venv/bin/ansatz-sizer lut -j 3` | `build/lut/` |
| Size on a grid | `.venv/bin/python attempts/tools/size_grid.py attempts/attemptN/grid.json --requirement attempts/attemptN/requirement.toml --out /tmp/miller15/attemptN/sizing.toml --report /tmp/miller15/attemptN/prediction.md`, with `OMP_NUM_THREADS=3`. The script sets the grid constants of `ansatz_sizer/size.py` in memory and calls `size.main` | `/tmp/miller15/attemptN/size.log` |
| Netlist | `.venv/bin/ansatz-sizer netlist --sizing attempts/attemptN/sizing.toml` | `build/integrator_ota/`, copied to `/tmp/miller15/attemptN/netlist` |
| Schematic benches | `signoff sim signoff/integrator_ota.toml ac loop supply --schematic --corner <the 21 locked corners> --out /tmp/miller15/attemptN/sim -j 3` | `/tmp/miller15/attemptN/sim/spec/values.csv` |
| Offset | `.venv/bin/python attempts/tools/offset.py attempts/attemptN/sizing.toml /tmp/miller15/attemptN/offset typical,fs_cold_low`, which runs `verify.mismatch_jobs` and `run_many(parallel=3)`, 30 copies in 5 decks a corner | `/tmp/miller15/attemptN/offset/offset.json`, decks in `build/spice/verify_mismatch_<corner>_<deck>-<run>` |
| Prediction of a sizing file | `.venv/bin/python attempts/tools/predict_sizing.py attempts/attemptN/sizing.toml <requirement> /tmp/miller15/attemptN/predicted.json`, the exact prediction with the MIM at its corners and at nom | `attempts/attemptN/predicted.json` |
| Tables below | `python3 attempts/tools/table.py /tmp/miller15/attemptN` | `attempts/attemptN/table.md` |

The schematic benches run with the MIM at nom, because no locked corner sets `cap`. The predicted PM is therefore given twice, with the MIM low (what the sizer judges by) and at nom (which matches the schematic). Offset "3 sigma" is the larger magnitude of the mean plus or minus 3 sigma of the 30 copies, as `ansatz-sizer verify` computes it. The offset was run only at typical and at fs_cold_low, the sizer's worst offset corner in every attempt. Every other corner says "not run". For attempt 1 the other corners are in `designs/integrator_ota/verification.md`, whose worst is 14.97 mV at fs_cold_high. The swing (step gain) and slew benches were not run in these attempts.


## Attempt 1, the committed sizing

The sizing is `designs/integrator_ota/sizing.toml` as committed, copied to `attempts/attempt1/sizing.toml`. It came from the committed grid: Miller (14, 16, 18, 20 um, 1 unit; 17, 20 um, 2 units), pair L 0.75, 1, 1.5, 2 um with 24, 48 or 96 fingers, mirror L 0.5, 1, 1.5 um with 4, 8 or 16 fingers, M6 L 0.35, 0.5, 1 um, tail 2 to 40 fingers, and M7 8 to 224 fingers. The requirement's margins and spend order were used as committed.

| Device | L (um) | W per finger (um) | Fingers |
|---|---|---|---|
| M1 | 0.75 | 2 | 24 |
| M2 | 0.75 | 2 | 24 |
| M3 | 0.5 | 1 | 8 |
| M4 | 0.5 | 1 | 8 |
| M5 | 2 | 2 | 32 |
| M6 | 0.5 | 1 | 81 |
| M7 | 2 | 2 | 160 |
| M8 | 2 | 2 | 4 |
| M10 | 2 | 2 | 1 |
| M11 | 1 | 1 | 1 |
| CC | 18 by 18 | - | 1 unit(s) |
| Reference level | MLN L 16 | MLP nf 20 | - |

Its prediction (`designs/integrator_ota/prediction.md`) spent the supply, offset and PM margins and gave up `gain_at_step_low`, `gain_at_step_high` and `input_offset`. Its worst rows are PM 56.34 deg at ss_hot_high (MIM low, goal 55.00), UGBW 22.43 MHz at fs_hot_low (MIM high, goal 22.00), supply 141.65 uA at fs_hot_high, offset 17.27 mV at fs_cold_low (limit 8), gain 61.09 dB and step-low gain 54.78 dB at sf_cold_low.

Runs: `/tmp/miller15/attempt1/sim` and `/tmp/miller15/attempt1/offset`. The figures agree with `designs/integrator_ota/verification.md` to the printed digits, offset included (14.56 and 14.94 mV).

| Corner | Gain dB | UGBW MHz | PM deg | IDD uA | Predicted PM, MIM low / nom | Predicted UGBW, MIM high / nom | Offset 3 sigma mV (sigma) | Predicted offset mV (sigma) |
|---|---|---|---|---|---|---|---|---|
| typical | 64.44 | 30.91 | 65.73 | 134.67 | 58.71 / 61.74 | 26.17 / 28.83 | 14.56 (4.37) | 16.70 (5.55) |
| tt_cold_low | 63.37 | 34.54 | 66.35 | 132.62 | 59.47 / 62.45 | 29.23 / 32.20 | not run | 16.78 (5.53) |
| tt_cold_high | 63.66 | 35.57 | 66.13 | 136.26 | 59.22 / 62.20 | 30.10 / 33.16 | not run | 16.73 (5.53) |
| tt_hot_low | 64.35 | 26.64 | 64.47 | 134.02 | 57.20 / 60.32 | 22.55 / 24.83 | not run | 16.15 (5.37) |
| tt_hot_high | 65.20 | 27.41 | 64.21 | 137.16 | 56.88 / 60.02 | 23.22 / 25.56 | not run | 16.20 (5.37) |
| ss_cold_low | 62.91 | 34.53 | 66.03 | 131.90 | 59.08 / 62.08 | 29.20 / 32.15 | not run | 16.50 (5.41) |
| ss_cold_high | 63.21 | 35.69 | 65.74 | 135.70 | 58.75 / 61.76 | 30.19 / 33.24 | not run | 16.44 (5.41) |
| ss_hot_low | 64.63 | 26.53 | 64.13 | 132.72 | 56.78 / 59.94 | 22.45 / 24.70 | not run | 15.86 (5.27) |
| ss_hot_high | 65.27 | 27.44 | 63.76 | 135.95 | 56.34 / 59.51 | 23.23 / 25.55 | not run | 15.84 (5.27) |
| ff_cold_low | 63.66 | 34.37 | 66.75 | 133.34 | 59.97 / 62.91 | 29.09 / 32.06 | not run | 17.12 (5.67) |
| ff_cold_high | 63.96 | 35.29 | 66.58 | 136.83 | 59.77 / 62.72 | 29.89 / 32.93 | not run | 17.08 (5.67) |
| ff_hot_low | 63.79 | 26.82 | 64.86 | 136.35 | 57.68 / 60.76 | 22.72 / 25.02 | not run | 16.55 (5.48) |
| ff_hot_high | 64.91 | 27.48 | 64.68 | 139.44 | 57.45 / 60.56 | 23.29 / 25.65 | not run | 16.58 (5.48) |
| sf_cold_low | 61.10 | 34.87 | 66.37 | 132.58 | 59.52 / 62.47 | 29.49 / 32.47 | not run | 16.52 (5.41) |
| sf_cold_high | 61.45 | 35.92 | 66.16 | 136.38 | 59.28 / 62.23 | 30.38 / 33.45 | not run | 16.47 (5.41) |
| sf_hot_low | 64.10 | 27.08 | 64.18 | 133.31 | 56.83 / 59.97 | 22.92 / 25.22 | not run | 15.81 (5.26) |
| sf_hot_high | 64.51 | 27.87 | 63.97 | 136.28 | 56.58 / 59.73 | 23.53 / 25.89 | not run | 15.77 (5.25) |
| fs_cold_low | 64.11 | 33.48 | 66.77 | 132.71 | 60.02 / 62.97 | 28.33 / 31.23 | 14.94 (4.50) | 17.27 (5.72) |
| fs_cold_high | 64.52 | 34.51 | 66.50 | 136.28 | 59.69 / 62.67 | 29.23 / 32.22 | not run | 17.23 (5.73) |
| fs_hot_low | 62.67 | 26.47 | 64.97 | 138.06 | 57.84 / 60.93 | 22.43 / 24.71 | not run | 16.71 (5.54) |
| fs_hot_high | 64.88 | 27.29 | 64.68 | 141.60 | 57.46 / 60.58 | 23.12 / 25.47 | not run | 16.76 (5.54) |

worst gain: 61.10 at sf_cold_low
worst unity_gain_bandwidth: 26.47 at fs_hot_low
worst phase_margin: 63.76 at ss_hot_high
worst supply_current: 141.60 at fs_hot_high
worst offset measured: 14.94 at fs_cold_low of typical, fs_cold_low

The phase margin keeps 8.8 deg over the row on the schematic at nom, and the prediction keeps 1.3 deg with the MIM low. The supply keeps 8.4 uA. The offset misses by 6.9 mV. The predicted sigma reads 27% high at typical (5.55 against 4.37 mV).


## Attempt 2, the wider grid, margins and spend order as committed

The grid is in `attempts/attempt2/grid.json`, with the requirement unchanged (`attempts/attempt2/requirement.toml`). It takes Miller 14, 16, 18, 20, 22, 24 um with 1 unit and 17, 20, 22, 24 um with 2 units. The pair takes L 0.75, 1, 1.5, 2 um with 24, 48, 64, 96 or 128 fingers, and the mirror L 0.5, 0.75, 1, 1.5, 2 um with 4, 8, 16, 24 or 32 fingers. M6 L 0.35, 0.5, 1 um, the tail (2 to 40 fingers) and M7 (8 to 224 fingers, already the committed list) are unchanged. That makes 5000 first-stage shapes and about 87 000 screened candidates a round. Nothing was cut, because the search took 258 s with 3 reference rounds. The tail range was not widened, so only 1925 of the 5000 shapes reach the bandwidth goal with 40 tail fingers or fewer. The larger pairs on 2-unit capacitors are among the shapes this drops.

Log: `/tmp/miller15/attempt2/size.log`. No candidate reached the PM goal with its margin in any round (`phase_margin 0` of about 87 000 in the screen). The sizer spent the supply, offset and PM margins, gave up the two step rows and offset, and kept round 2 (level MLN 16 um, MLP 20 fingers). The sizing it wrote is identical to the committed one, device for device, level included, and so is its prediction report (`attempts/attempt2/sizing.toml`, `attempts/attempt2/prediction.md`). Only the requirement path in the title line differs.

The schematic benches were run again into `/tmp/miller15/attempt2/sim`, and every value matches attempt 1. The offset was not run again, because the netlist and the seeds are the same. The table of attempt 1 stands for this attempt as well.

The same row binds as in attempt 1. Every larger pair or mirror that still reaches the UGBW goal misses the PM goal with the MIM low, and PM is never given up, so offset is given up.


## Attempt 3, the wider grid with the offset margin held

The grid is the same as in attempt 2. In `attempts/attempt3/requirement.toml`, `input_offset` is dropped from `[search] spend`, so its 30% margin stays and the goal is 6.15 mV. Log: `/tmp/miller15/attempt3/size.log` (229 s, 2 reference rounds). The sizer spent the supply and PM margins, gave up the two step rows and offset, and kept round 2 (level MLN 12 um, MLP 20 fingers).

| Device | L (um) | W per finger (um) | Fingers |
|---|---|---|---|
| M1 | 1 | 2 | 24 |
| M2 | 1 | 2 | 24 |
| M3 | 0.5 | 1 | 8 |
| M4 | 0.5 | 1 | 8 |
| M5 | 2 | 2 | 33 |
| M6 | 0.5 | 1 | 78 |
| M7 | 2 | 2 | 160 |
| M8 | 2 | 2 | 4 |
| M10 | 2 | 2 | 1 |
| M11 | 1 | 1 | 1 |
| CC | 18 by 18 | - | 1 unit(s) |
| Reference level | MLN L 12 | MLP nf 20 | - |

Predicted worst rows (`attempts/attempt3/prediction.md`): PM 55.11 deg at ss_hot_high (MIM low), UGBW 22.14 MHz at fs_hot_low, supply 142.61 uA at fs_hot_high, offset 17.51 mV at fs_cold_low, gain 62.59 dB and step-low gain 51.59 dB at sf_cold_low.

Runs: `/tmp/miller15/attempt3/sim` and `/tmp/miller15/attempt3/offset`.

| Corner | Gain dB | UGBW MHz | PM deg | IDD uA | Predicted PM, MIM low / nom | Predicted UGBW, MIM high / nom | Offset 3 sigma mV (sigma) | Predicted offset mV (sigma) |
|---|---|---|---|---|---|---|---|---|
| typical | 66.54 | 30.64 | 64.89 | 135.57 | 57.70 / 60.83 | 25.93 / 28.58 | 16.40 (5.04) | 16.86 (5.59) |
| tt_cold_low | 65.56 | 34.45 | 65.51 | 133.50 | 58.42 / 61.50 | 29.15 / 32.13 | not run | 16.81 (5.55) |
| tt_cold_high | 65.86 | 35.45 | 65.29 | 137.14 | 58.17 / 61.26 | 30.00 / 33.06 | not run | 16.79 (5.55) |
| tt_hot_low | 66.55 | 26.51 | 63.46 | 135.00 | 55.97 / 59.22 | 22.44 / 24.71 | not run | 16.19 (5.39) |
| tt_hot_high | 67.24 | 27.26 | 63.20 | 138.09 | 55.65 / 58.92 | 23.07 / 25.41 | not run | 16.21 (5.40) |
| ss_cold_low | 64.95 | 34.56 | 65.17 | 132.80 | 58.01 / 61.12 | 29.21 / 32.18 | not run | 16.45 (5.41) |
| ss_cold_high | 65.26 | 35.67 | 64.89 | 136.61 | 57.69 / 60.81 | 30.17 / 33.23 | not run | 16.41 (5.41) |
| ss_hot_low | 66.72 | 26.47 | 63.10 | 133.72 | 55.53 / 58.81 | 22.38 / 24.65 | not run | 15.89 (5.27) |
| ss_hot_high | 67.26 | 27.32 | 62.76 | 136.89 | 55.11 / 58.41 | 23.11 / 25.44 | not run | 15.85 (5.28) |
| ff_cold_low | 65.94 | 34.17 | 65.93 | 134.19 | 58.95 / 62.00 | 28.92 / 31.90 | not run | 17.25 (5.71) |
| ff_cold_high | 66.23 | 35.06 | 65.76 | 137.70 | 58.74 / 61.81 | 29.68 / 32.72 | not run | 17.23 (5.71) |
| ff_hot_low | 66.04 | 26.64 | 63.86 | 137.35 | 56.46 / 59.68 | 22.56 / 24.86 | not run | 16.60 (5.52) |
| ff_hot_high | 66.93 | 27.28 | 63.67 | 140.37 | 56.23 / 59.47 | 23.10 / 25.45 | not run | 16.64 (5.52) |
| sf_cold_low | 62.71 | 34.92 | 65.56 | 133.48 | 58.56 / 61.59 | 29.51 / 32.49 | not run | 16.39 (5.38) |
| sf_cold_high | 63.12 | 35.95 | 65.34 | 137.29 | 58.29 / 61.33 | 30.39 / 33.46 | not run | 16.37 (5.38) |
| sf_hot_low | 66.15 | 27.10 | 63.11 | 134.26 | 55.53 / 58.79 | 22.92 / 25.24 | not run | 15.79 (5.24) |
| sf_hot_high | 66.50 | 27.78 | 62.92 | 137.21 | 55.28 / 58.56 | 23.51 / 25.88 | not run | 15.76 (5.24) |
| fs_cold_low | 66.26 | 33.06 | 66.01 | 133.57 | 59.06 / 62.12 | 27.99 / 30.88 | 17.07 (5.26) | 17.51 (5.80) |
| fs_cold_high | 66.65 | 34.09 | 65.73 | 137.14 | 58.74 / 61.82 | 28.85 / 31.82 | not run | 17.50 (5.81) |
| fs_hot_low | 64.99 | 26.14 | 64.04 | 139.21 | 56.71 / 59.93 | 22.14 / 24.40 | not run | 16.87 (5.61) |
| fs_hot_high | 66.67 | 26.91 | 63.76 | 142.57 | 56.37 / 59.61 | 22.78 / 25.11 | not run | 16.93 (5.62) |

worst gain: 62.71 at sf_cold_low
worst unity_gain_bandwidth: 26.14 at fs_hot_low
worst phase_margin: 62.76 at ss_hot_high
worst supply_current: 142.57 at fs_hot_high
worst offset measured: 17.07 at fs_cold_low of typical, fs_cold_low

Holding the offset margin gave nothing up first. The rows that go are the same, and offset goes further. The longer pair (L 1 um, 24 fingers) buys 1.5 dB of gain and costs 1.2 deg of predicted PM. PM still binds, at ss_hot_high. The predicted sigma reads 11% high at typical (5.60 against 5.04 mV).


## Attempt 4, the probe's sizing

The probe's sizing was written outside the sizer in the committed format as `attempts/attempt4/sizing.toml`. It changes only M1 to M7 and CC and keeps the committed reference and its levels, because the reference does not depend on the amplifier. The sizer was not run. Its prediction code was run on the file, with the committed requirement, by `attempts/tools/predict_sizing.py` into `attempts/attempt4/predicted.json`.

| Device | L (um) | W per finger (um) | Fingers |
|---|---|---|---|
| M1 | 1 | 2 | 64 |
| M2 | 1 | 2 | 64 |
| M3 | 1.5 | 1 | 16 |
| M4 | 1.5 | 1 | 16 |
| M5 | 2 | 2 | 37 |
| M6 | 0.5 | 1 | 122 |
| M7 | 2 | 2 | 160 |
| M8 | 2 | 2 | 4 |
| M10 | 2 | 2 | 1 |
| M11 | 1 | 1 | 1 |
| CC | 22 by 22 | - | 1 unit(s) |
| Reference level | MLN L 16 | MLP nf 20 | - |

Predicted worst rows: PM 49.23 deg at ss_hot_high (MIM low), 52.93 deg at nom. UGBW 19.46 MHz at ss_hot_low (MIM high), under the row. Supply 145.01 uA at fs_hot_high, offset 6.89 mV at fs_cold_low (sigma 2.15 mV). Gain 63.82 dB and step-low gain 58.30 dB at sf_cold_low. The least saturation headroom at vcm + 0.1 V is 16 mV at ss_hot_low. The sizer would refuse this sizing on PM and UGBW.

Runs: `/tmp/miller15/attempt4/sim` and `/tmp/miller15/attempt4/offset`.

| Corner | Gain dB | UGBW MHz | PM deg | IDD uA | Predicted PM, MIM low / nom | Predicted UGBW, MIM high / nom | Offset 3 sigma mV (sigma) | Predicted offset mV (sigma) |
|---|---|---|---|---|---|---|---|---|
| typical | 67.11 | 26.58 | 60.02 | 137.82 | 52.27 / 55.78 | 22.73 / 25.02 | 6.31 (2.09) | 6.33 (2.09) |
| tt_cold_low | 65.82 | 29.40 | 61.24 | 135.70 | 53.81 / 57.21 | 25.10 / 27.64 | not run | 6.58 (2.12) |
| tt_cold_high | 66.12 | 30.25 | 61.02 | 139.40 | 53.50 / 56.93 | 25.85 / 28.46 | not run | 6.51 (2.11) |
| tt_hot_low | 67.13 | 22.90 | 58.04 | 137.22 | 49.95 / 53.63 | 19.61 / 21.58 | not run | 6.54 (2.08) |
| tt_hot_high | 67.96 | 23.55 | 57.78 | 140.39 | 49.60 / 53.29 | 20.16 / 22.18 | not run | 6.56 (2.07) |
| ss_cold_low | 65.31 | 29.29 | 60.95 | 134.95 | 53.53 / 56.94 | 24.97 / 27.48 | not run | 6.70 (2.09) |
| ss_cold_high | 65.62 | 30.23 | 60.68 | 138.82 | 53.15 / 56.59 | 25.80 / 28.39 | not run | 6.62 (2.08) |
| ss_hot_low | 67.27 | 22.76 | 57.75 | 135.90 | 49.65 / 53.34 | 19.46 / 21.41 | not run | 6.27 (2.05) |
| ss_hot_high | 67.91 | 23.48 | 57.42 | 139.15 | 49.23 / 52.93 | 20.08 / 22.08 | not run | 6.30 (2.04) |
| ff_cold_low | 66.19 | 29.40 | 61.59 | 136.44 | 54.18 / 57.56 | 25.15 / 27.70 | not run | 6.46 (2.15) |
| ff_cold_high | 66.49 | 30.18 | 61.40 | 140.00 | 53.92 / 57.33 | 25.82 / 28.44 | not run | 6.46 (2.15) |
| ff_hot_low | 66.74 | 23.17 | 58.34 | 139.60 | 50.26 / 53.92 | 19.85 / 21.86 | not run | 6.82 (2.11) |
| ff_hot_high | 67.82 | 23.74 | 58.14 | 142.73 | 49.99 / 53.67 | 20.33 / 22.39 | not run | 6.83 (2.10) |
| sf_cold_low | 63.80 | 29.44 | 61.51 | 135.63 | 54.13 / 57.48 | 25.17 / 27.70 | not run | 6.32 (2.10) |
| sf_cold_high | 64.15 | 30.32 | 61.29 | 139.50 | 53.84 / 57.21 | 25.93 / 28.53 | not run | 6.27 (2.09) |
| sf_hot_low | 66.89 | 23.07 | 58.06 | 136.46 | 49.93 / 53.59 | 19.76 / 21.74 | not run | 6.67 (2.06) |
| sf_hot_high | 67.29 | 23.66 | 57.83 | 139.48 | 49.66 / 53.32 | 20.26 / 22.28 | not run | 6.68 (2.05) |
| fs_cold_low | 66.54 | 28.86 | 61.32 | 135.82 | 53.93 / 57.36 | 24.63 / 27.14 | 6.83 (2.14) | 6.89 (2.15) |
| fs_cold_high | 66.94 | 29.76 | 61.05 | 139.45 | 53.58 / 57.02 | 25.40 / 27.98 | not run | 6.83 (2.15) |
| fs_hot_low | 65.62 | 23.09 | 58.15 | 141.39 | 50.10 / 53.78 | 19.76 / 21.76 | not run | 6.44 (2.10) |
| fs_hot_high | 67.74 | 23.76 | 57.89 | 144.96 | 49.70 / 53.41 | 20.33 / 22.38 | not run | 6.46 (2.10) |

worst gain: 63.80 at sf_cold_low
worst unity_gain_bandwidth: 22.76 at ss_hot_low
worst phase_margin: 57.42 at ss_hot_high
worst supply_current: 144.96 at fs_hot_high
worst offset measured: 6.83 at fs_cold_low of typical, fs_cold_low

On the schematic at nom MIM, this sizing meets every row run here at every corner. PM keeps 2.4 deg at ss_hot_high, UGBW 2.8 MHz at ss_hot_low, supply 5.0 uA at fs_hot_high, and offset 1.2 mV at fs_cold_low. The offset prediction is exact here (2.09 against 2.09 mV at typical). With the mirror at 24 um2 its term is small, so the prediction error seen on the committed mirror lies in the mirror term. PM binds, at ss_hot_high. The sizer's 4.5 deg of pessimism at nom is what keeps it from this point, and the MIM-low crossing and extraction would probably take the margin away (see "What binds").


## Predictions against the schematic

| Attempt | Worst PM, predicted MIM low / nom / schematic (deg) | Worst UGBW, predicted MIM high / nom / schematic (MHz) | Offset sigma at typical, predicted / 30 copies (mV) | Offset 3 sigma at fs_cold_low, predicted / 30 copies (mV) |
|---|---|---|---|---|
| 1 and 2 | 56.34 / 59.51 / 63.76 (ss_hot_high) | 22.43 / 24.71 / 26.47 (fs_hot_low) | 5.55 / 4.37 | 17.27 / 14.94 |
| 3 | 55.11 / 58.41 / 62.76 (ss_hot_high) | 22.14 / 24.40 / 26.14 (fs_hot_low) | 5.60 / 5.04 | 17.51 / 17.07 |
| 4 | 49.23 / 52.93 / 57.42 (ss_hot_high) | 19.46 / 21.41 / 22.76 (ss_hot_low) | 2.09 / 2.09 | 6.89 / 6.83 |

The sizer reads PM 4.3 to 4.5 deg low at nom, UGBW 6 to 7% low at nom, and offset sigma 0 to 27% high, most where the mirror is smallest. The supply current agrees to within 0.1 uA.

## Notes

The device table of `README.md` (M1 and M2 at L 1 um, M5 29 fingers, M6 89 fingers) does not match the committed `sizing.toml` (L 0.75 um, 32 and 81 fingers), which these attempts used. The wall-clock times were taken on 3 cores while other users' ngspice runs shared the machine.


## Attempt 5, the offset bought with current and the mirror's length

After the nulling device was dropped (`../output_side/README.md`), the plan leaves the plain
capacitor and asks for the offset to be bought with current and with the mirror's length, the
mirror in strong inversion at a long channel and the pair in weak inversion, because the mirror's
share of the input-referred offset scales with gm3/gm1. This attempt gives the screen that freedom
and asks for the best predicted phase margin at each offset bound, with every margin spent. Its
runs were made in this work tree at 56360ae, whose sizing and layout are those of 11830c6. The grid
is `attempts/attempt5/grid.json`:

| Group | Values |
|---|---|
| Miller | 16 to 28 um in 2 um steps with 1 unit, 20, 22 and 24 um with 2 units |
| pair | L 0.5, 0.75, 1, 1.5 um with 24, 48, 64, 96 or 128 fingers of 2 um |
| mirror | L 1, 1.5, 2, 3 um with 1, 2, 4, 8 or 16 fingers of 1 um |
| M6 | L 0.35 or 0.5 um, at 0.75, 1, 1.5, 2 or 3 times the fingers that put its VGS at the mirror's |
| tail and M7 | 2 to 60 tail fingers, M7 as committed with 176 fingers added |

M6 is freed from the mirror's current density because a mirror in strong inversion would otherwise
pull M6 into strong inversion too, and the prediction's systematic offset judges the mismatch of
drain voltages that follows. The grid holds 432,000 candidates. `attempts/tools/frontier.py`, which takes the M6 factors and
the offset bounds from the grid file, screens them all as for the earlier frontier, keeps those that meet gain, unity-gain frequency, slew,
supply and headroom at their limits, and checks the five with the best screened phase margin under
each offset bound with the exact prediction (MIM low for the phase margin). It ran twice, once with
the committed wiring allowance and once with the wiring of the matched layout, which `ansatz-sizer
wiring` measured on the netlist of `signoff extract signoff/integrator_ota.toml` at 56360ae
(x 53.0 fF to ground and 37.4 fF to vout, mir 29.6 fF, tail 88.7 fF, vout 116.5 fF, against 80, 35,
68, 345 and 95 fF in the requirement). The first run took 3 min 34 s on one core.

    .venv/bin/python studies/compensation/plain_miller/attempts/tools/frontier.py \
        studies/compensation/plain_miller/attempts/attempt5/grid.json REQUIREMENT OUT.json

With the measured wiring the prediction of the committed sizing reads 58.76 deg at ss, 125 C,
1.65 V with the MIM low and 22.60 MHz at fs, 125 C, 1.35 V with the MIM high, against 58.48 deg and
22.35 MHz after extraction in the sign-off run of the README (56.34 deg and 22.43 MHz with the
committed allowance). The second run is therefore the better guess of what extraction would give.

| Offset bound (mV) | Best PM, committed wiring (deg) | Best PM, measured wiring (deg) | Offset (mV) | Pair L/nf | Mirror L/nf | M5 nf | M6 L/nf | Cc | Worst IDD (uA) |
|---|---|---|---|---|---|---|---|---|---|
| 17.5 | 58.40 | 61.41 | 16.03 | 0.75/24 | 1/4 | 28 | 0.5/82 | 18 x 1 | 149.7 |
| 14 | 58.39 | 60.81 | 13.14 | 0.75/24 | 1/8 | 28 | 0.5/90 | 18 x 1 | 149.7 |
| 12 | 57.10 | 59.22 | 11.62 | 1/24 | 1/16 | 38 | 0.35/132 | 20 x 1 | 145.5 |
| 10 | 55.05 | 56.99 | 9.51 | 1/48 | 1/16 | 40 | 0.35/124 | 22 x 1 | 147.0 |
| 9 | 53.35 | 55.79 | 8.88 | 1/48 | 1.5/8 | 40 | 0.35/66 | 22 x 1 | 146.9 |
| 8 | 52.42 | 54.64 | 7.97 | 1/48 | 1.5/16 | 40 | 0.35/111 | 22 x 1 | 147.0 |
| 7 | 49.57 | 51.53 | 6.89 | 0.75/96 | 1.5/16 | 43 | 0.5/97 | 24 x 1 | 149.1 |
| 6.15 | 45.87 | 48.07 | 5.88 | 1/96 | 2/16 | 44 | 0.35/79 | 24 x 1 | 149.7 |
| 5 | 39.78 | 42.15 | 4.89 | 1/128 | 3/16 | 42 | 0.35/54 | 24 x 1 | 148.4 |

The candidate columns are those of the measured-wiring run. The committed-wiring run chose the same
candidates from 12 mV down and other ones above it (`attempts/attempt5/frontier_committed_wiring.json`
and `frontier_measured_wiring.json`). Its M7 has 160 fingers at every bound of 12 mV and below.

### What binds

The offset limit of 8 mV costs 0.4 deg under the 55 deg row even with the measured wiring, and the
gate needs less than that. The sign-off offset is 3 sigma about the mean of 30 fixed seeds, which
on the committed block read sigma 6% high and put the mean at 0.2 sigma, so a true sigma of about
2.3 mV, about 7 mV predicted, is what passes it. There the best phase margin is 51.5 deg. Every
candidate at 8 mV and below draws 147.0 uA to 149.7 uA at its worst corner, so no current is left
to buy phase with.

Split into its terms by `attempts/tools/poles.py` (the analytic form of `Circuit.analytic_loop`
at ss, 125 C, 1.65 V with the MIM low and the measured wiring), the 7 mV candidate loses 19.4 deg
to the output pole at 77 MHz, 6.6 deg to the right-half-plane zero at 235 MHz (Cc of 1.09 pF),
8.7 deg net to the mirror's pole-zero doublet at 84 MHz and 3.3 deg to the pair's zero, at a
crossing of 27.3 MHz, and keeps 52.0 deg. The committed sizing loses 22.2, 4.3, 3.0 and 2.1 deg at
29.7 MHz and keeps 58.4 deg. The larger mirror, pair and capacitor that the offset needs cost about
9 deg, and the lower crossing gives about 3 back.

    .venv/bin/python studies/compensation/plain_miller/attempts/tools/poles.py \
        studies/compensation/plain_miller/attempts/attempt5/requirement_measured_wiring.toml '{"ibias": 2.5e-06, ...}'

The candidate is given as the `design` object of its row in `frontier_measured_wiring.json`.

The strong-inversion mirror that the plan names does not help on this supply. In strong inversion
the mirror's input-referred share is about sqrt(2) A_VT sqrt(2 k' I) / (L gm1), set by its length
alone, and its overdrive grows with the square root of L/W. Its VGS then sits above VGS6 and eats
the pair's headroom at the 1.35 V cold corners, where vcm + VSG1 - VGS3 must keep the pair
saturated. The best candidate at every bound has a mirror of 4 to 16 fingers, in moderate
inversion, and none of 1 or 2 fingers.

### The sizer with the measured wiring

`ansatz-sizer size` on the committed grid with the measured allowance (in a separate work tree,
`attempts/attempt5/requirement_measured_wiring.toml` in place of the requirement) spends the same
margins, gives up the same rows, and chooses a sizing of 137.9 uA at worst, with 55.82 deg
predicted, 17.90 mV of offset and 50.32 dB of step gain at vcm - 0.1 V
(`attempts/attempt5/sizing_measured_wiring.toml`, `prediction_measured_wiring.md`). The sizer's
goal is the least current, so the truer allowance buys current rather than offset. The requirement
keeps the committed allowance, whose pessimism holds about 2 deg of phase margin after extraction,
and the committed sizing stays.

### Result

On the sizer's prediction, with every margin spent and with the wiring the layout actually has, the
plain Miller capacitor cannot meet 8 mV of offset and 55 deg of phase margin together inside
150 uA, and it falls 3.5 deg short at the offset the gate needs. Together with attempts 1 to 4,
which bind the same way, the offset row stays given up, and `input_offset` stays in
`signoff/pending` with the committed sizing's figures.
