# Relaxed OTA schematic verification

Requirement `requirements/second_integrator.toml`, load 1 pF, clock 4.096 MHz, sizing `designs/relaxed_ota/sizing.toml`.

Written by `ansatz-sizer verify` at commit dcb368d. Every deck bench of `signoff/relaxed_ota.toml` was run on the schematic netlist at each corner below, and the offset from 30 mismatch copies of the block, 6 a deck on seeds of their own.

## Rows

| Row | Limit | Worst measured | Corner | Met |
|---|---|---|---|---|
| gain | at least 50 | 57.55 | sf_cold_low | yes |
| gain_at_step_low | at least 50 | 52.72 | sf_cold_low | yes |
| gain_at_step_high | at least 50 | 59.44 | fs_hot_low | yes |
| unity_gain_bandwidth | at least 10 | 13.38 | ss_hot_low | yes |
| phase_margin | at least 55 | 64.92 | ss_hot_high | yes |
| slew_rise | at least 4 | 9.48 | sf_hot_low | yes |
| slew_fall | at least 4 | 9.84 | ss_hot_low | yes |
| supply_current | at most 50 | 48.89 | fs_hot_high | yes |
| input_offset | at most 15 | 14.51 | ff_hot_high | yes |

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Tail uA | Offset mean mV | Offset sigma mV | Offset mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 60.93 | 59.21 | 61.87 | 15.58 | 67.22 | 10.24 | 10.54 | 46.03 | 8.10 | -1.20 | 4.09 | 13.48 |
| tt_cold_low | 59.66 | 57.42 | 60.81 | 17.26 | 68.15 | 10.37 | 10.60 | 44.93 | 7.87 | -0.69 | 4.10 | 13.00 |
| tt_cold_high | 59.91 | 57.77 | 61.06 | 17.74 | 68.00 | 10.67 | 10.88 | 46.49 | 8.12 | -0.74 | 4.09 | 13.02 |
| tt_hot_low | 61.13 | 59.96 | 61.45 | 13.42 | 65.35 | 9.58 | 9.94 | 45.95 | 8.10 | -1.85 | 4.00 | 13.86 |
| tt_hot_high | 61.70 | 60.41 | 62.41 | 13.75 | 65.20 | 9.82 | 10.17 | 47.23 | 8.33 | -1.88 | 4.00 | 13.88 |
| ss_cold_low | 59.51 | 56.83 | 60.84 | 17.24 | 67.88 | 10.28 | 10.49 | 44.49 | 7.77 | -0.23 | 4.04 | 12.34 |
| ss_cold_high | 59.79 | 57.26 | 61.09 | 17.78 | 67.69 | 10.59 | 10.79 | 46.10 | 8.04 | -0.28 | 4.03 | 12.38 |
| ss_hot_low | 61.56 | 60.28 | 62.07 | 13.38 | 65.13 | 9.49 | 9.84 | 45.37 | 7.98 | -1.41 | 3.95 | 13.25 |
| ss_hot_high | 62.02 | 60.69 | 62.77 | 13.75 | 64.92 | 9.74 | 10.07 | 46.67 | 8.23 | -1.46 | 3.94 | 13.28 |
| ff_cold_low | 59.68 | 57.68 | 60.71 | 17.20 | 68.48 | 10.46 | 10.70 | 45.37 | 7.96 | -1.16 | 4.20 | 13.75 |
| ff_cold_high | 59.92 | 58.00 | 60.96 | 17.64 | 68.36 | 10.74 | 10.97 | 46.88 | 8.19 | -1.20 | 4.17 | 13.71 |
| ff_hot_low | 60.53 | 59.37 | 60.65 | 13.52 | 65.62 | 9.74 | 10.12 | 46.89 | 8.29 | -2.31 | 4.06 | 14.50 |
| ff_hot_high | 61.25 | 59.90 | 61.96 | 13.81 | 65.53 | 9.96 | 10.33 | 48.15 | 8.49 | -2.33 | 4.06 | 14.51 |
| sf_cold_low | 57.55 | 52.72 | 59.46 | 17.29 | 68.33 | 10.20 | 10.47 | 44.70 | 7.79 | -1.16 | 4.04 | 13.29 |
| sf_cold_high | 57.87 | 53.49 | 59.70 | 17.79 | 68.18 | 10.51 | 10.77 | 46.31 | 8.04 | -1.20 | 4.04 | 13.31 |
| sf_hot_low | 60.60 | 59.20 | 61.35 | 13.52 | 65.31 | 9.48 | 9.86 | 45.56 | 8.01 | -2.28 | 3.94 | 14.11 |
| sf_hot_high | 60.90 | 59.50 | 61.74 | 13.83 | 65.16 | 9.71 | 10.08 | 46.80 | 8.22 | -2.31 | 3.94 | 14.12 |
| fs_cold_low | 60.56 | 58.35 | 61.56 | 16.96 | 68.47 | 10.48 | 10.68 | 45.18 | 7.94 | -0.19 | 4.20 | 12.80 |
| fs_cold_high | 60.86 | 58.76 | 61.91 | 17.42 | 68.14 | 10.77 | 10.96 | 46.70 | 8.19 | -0.25 | 4.20 | 12.85 |
| fs_hot_low | 60.28 | 59.03 | 59.44 | 13.50 | 65.62 | 9.88 | 10.23 | 47.49 | 8.42 | -1.42 | 4.09 | 13.67 |
| fs_hot_high | 61.76 | 59.99 | 62.53 | 13.85 | 65.49 | 10.14 | 10.47 | 48.89 | 8.64 | -1.45 | 4.08 | 13.69 |

## Supply floor

The least supply current is 44.49 uA and the least tail current 7.77 uA, so the floor is 40.6 uA. It is the row `supply_current_floor` of `signoff/relaxed_ota.toml`.

## Offset prediction

At typical the sizer predicts a sigma of 4.531 mV and the 30 copies give 4.093 mV, a ratio of 1.107.

## Rounds

| Round | Gain | UGBW | PM deg | Slew | Supply | Offset | Rows missed |
|---|---|---|---|---|---|---|---|
| 1 | 0.100 | 0.100 | 5.00 | 0.100 | 0.100 | 0.300 | none |
