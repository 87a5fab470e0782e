# Relaxed OTA schematic verification

Requirement `requirements/second_integrator.toml`, load 1 pF, clock 4.096 MHz, sizing `designs/relaxed_ota/sizing.toml`.

Written by `ansatz-sizer verify` at commit 015e271 with uncommitted changes. Every deck bench of `signoff/relaxed_ota.toml` was run on the schematic netlist at each corner below, and the offset from 30 mismatch copies of the block, 6 a deck on seeds of their own.

## Rows

| Row | Limit | Worst measured | Corner | Met |
|---|---|---|---|---|
| gain | at least 50 | 60.69 | sf_cold_low | yes |
| gain_at_step_low | at least 50 | 54.81 | sf_cold_low | yes |
| gain_at_step_high | at least 50 | 62.79 | sf_cold_low | yes |
| unity_gain_bandwidth | at least 10 | 13.68 | ss_hot_low | yes |
| phase_margin | at least 55 | 61.75 | ss_hot_high | yes |
| slew_rise | at least 4 | 9.89 | ss_hot_low | yes |
| slew_fall | at least 4 | 9.67 | ss_hot_low | yes |
| supply_current | at most 50 | 48.23 | fs_hot_high | yes |
| input_offset | at most 15 | 11.08 | ff_hot_low | yes |

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Tail uA | Offset mean mV | Offset sigma mV | Offset mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 64.15 | 62.18 | 65.19 | 15.88 | 64.28 | 10.70 | 10.37 | 45.43 | 7.46 | -0.69 | 3.17 | 10.20 |
| tt_cold_low | 62.92 | 60.31 | 64.19 | 17.70 | 65.15 | 10.88 | 10.57 | 44.36 | 7.25 | -0.38 | 3.17 | 9.88 |
| tt_cold_high | 63.18 | 60.71 | 64.44 | 18.19 | 65.00 | 11.19 | 10.84 | 45.89 | 7.49 | -0.41 | 3.16 | 9.90 |
| tt_hot_low | 64.41 | 63.02 | 64.86 | 13.71 | 62.24 | 9.99 | 9.78 | 45.36 | 7.46 | -1.13 | 3.16 | 10.60 |
| tt_hot_high | 64.94 | 63.46 | 65.73 | 14.07 | 62.06 | 10.24 | 10.00 | 46.62 | 7.68 | -1.16 | 3.15 | 10.60 |
| ss_cold_low | 62.65 | 59.53 | 64.11 | 17.71 | 64.82 | 10.77 | 10.46 | 43.93 | 7.16 | -0.01 | 3.13 | 9.40 |
| ss_cold_high | 62.94 | 60.01 | 64.37 | 18.25 | 64.64 | 11.10 | 10.75 | 45.51 | 7.41 | -0.06 | 3.12 | 9.43 |
| ss_hot_low | 64.72 | 63.23 | 65.35 | 13.68 | 61.97 | 9.89 | 9.67 | 44.79 | 7.34 | -0.79 | 3.12 | 10.15 |
| ss_hot_high | 65.16 | 63.64 | 66.00 | 14.07 | 61.75 | 10.16 | 9.90 | 46.07 | 7.59 | -0.83 | 3.11 | 10.16 |
| ff_cold_low | 63.03 | 60.71 | 64.18 | 17.62 | 65.54 | 10.98 | 10.67 | 44.78 | 7.34 | -0.74 | 3.22 | 10.38 |
| ff_cold_high | 63.28 | 61.06 | 64.43 | 18.07 | 65.41 | 11.27 | 10.92 | 46.27 | 7.55 | -0.77 | 3.21 | 10.40 |
| ff_hot_low | 63.92 | 62.56 | 64.18 | 13.80 | 62.55 | 10.15 | 9.95 | 46.27 | 7.63 | -1.48 | 3.20 | 11.08 |
| ff_hot_high | 64.58 | 63.08 | 65.37 | 14.12 | 62.41 | 10.39 | 10.16 | 47.52 | 7.83 | -1.50 | 3.19 | 11.08 |
| sf_cold_low | 60.69 | 54.81 | 62.79 | 17.79 | 65.31 | 10.68 | 10.48 | 44.13 | 7.18 | -0.75 | 3.16 | 10.22 |
| sf_cold_high | 61.03 | 55.75 | 63.04 | 18.30 | 65.16 | 11.00 | 10.74 | 45.72 | 7.41 | -0.78 | 3.15 | 10.24 |
| sf_hot_low | 63.81 | 62.20 | 64.65 | 13.85 | 62.17 | 9.90 | 9.69 | 44.98 | 7.39 | -1.48 | 3.14 | 10.88 |
| sf_hot_high | 64.10 | 62.52 | 65.02 | 14.18 | 61.98 | 10.13 | 9.91 | 46.19 | 7.58 | -1.50 | 3.13 | 10.89 |
| fs_cold_low | 63.76 | 61.18 | 64.87 | 17.29 | 65.61 | 10.99 | 10.62 | 44.59 | 7.31 | 0.04 | 3.20 | 9.65 |
| fs_cold_high | 64.07 | 61.63 | 65.25 | 17.78 | 65.21 | 11.29 | 10.91 | 46.09 | 7.56 | -0.01 | 3.20 | 9.61 |
| fs_hot_low | 63.65 | 62.20 | 63.04 | 13.72 | 62.58 | 10.28 | 10.05 | 46.85 | 7.74 | -0.78 | 3.19 | 10.35 |
| fs_hot_high | 65.04 | 63.12 | 65.89 | 14.10 | 62.38 | 10.56 | 10.30 | 48.23 | 7.97 | -0.81 | 3.18 | 10.36 |

## Supply floor

The least supply current is 43.93 uA and the least tail current 7.16 uA, so the floor is 40.3 uA. It is the row `supply_current_floor` of `signoff/relaxed_ota.toml`.

## Offset prediction

At typical the sizer predicts a sigma of 3.730 mV and the 30 copies give 3.170 mV, a ratio of 1.177.

## Rounds

| Round | Gain | UGBW | PM deg | Slew | Supply | Offset | Rows missed |
|---|---|---|---|---|---|---|---|
| 1 | 0.100 | 0.100 | 5.00 | 0.100 | 0.100 | 0.400 | none |
