# Integrator OTA schematic verification

Written by `ansatz-sizer verify` at commit 410ec8d with uncommitted changes. Every deck bench of `signoff/integrator_ota.toml` was run on the schematic netlist at each corner below, and the offset from 30 mismatch copies of the block, 6 a deck on seeds of their own.

## Rows

| Row | Limit | Worst measured | Corner | Met |
|---|---|---|---|---|
| gain | at least 60 | 61.10 | sf_cold_low | yes |
| gain_at_step_low | at least 60 | 54.96 | sf_cold_low | no |
| gain_at_step_high | at least 60 | 61.26 | fs_hot_low | yes |
| unity_gain_bandwidth | at least 20 | 26.47 | fs_hot_low | yes |
| phase_margin | at least 55 | 63.76 | ss_hot_high | yes |
| slew_rise | at least 8 | 18.86 | ss_hot_low | yes |
| slew_fall | at least 8 | 20.97 | ss_hot_low | yes |
| supply_current | at most 150 | 141.60 | fs_hot_high | yes |
| input_offset | at most 8 | 14.97 | fs_cold_high | no |

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Tail uA | Offset mean mV | Offset sigma mV | Offset mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 64.44 | 62.50 | 65.41 | 30.91 | 65.73 | 20.64 | 22.99 | 134.67 | 19.83 | -1.46 | 4.37 | 14.56 |
| tt_cold_low | 63.37 | 60.85 | 64.56 | 34.54 | 66.35 | 21.08 | 23.64 | 132.62 | 19.22 | -1.33 | 4.35 | 14.38 |
| tt_cold_high | 63.66 | 61.26 | 64.86 | 35.57 | 66.13 | 21.74 | 24.29 | 136.26 | 19.90 | -1.36 | 4.35 | 14.40 |
| tt_hot_low | 64.35 | 63.07 | 64.43 | 26.64 | 64.47 | 19.11 | 21.21 | 134.02 | 19.74 | -1.53 | 4.26 | 14.31 |
| tt_hot_high | 65.20 | 63.70 | 65.95 | 27.41 | 64.21 | 19.67 | 21.78 | 137.16 | 20.42 | -1.57 | 4.26 | 14.34 |
| ss_cold_low | 62.91 | 59.90 | 64.29 | 34.53 | 66.03 | 20.82 | 23.40 | 131.90 | 18.95 | -1.24 | 4.28 | 14.10 |
| ss_cold_high | 63.21 | 60.37 | 64.59 | 35.69 | 65.74 | 21.52 | 24.10 | 135.70 | 19.70 | -1.28 | 4.28 | 14.12 |
| ss_hot_low | 64.63 | 63.24 | 65.00 | 26.53 | 64.13 | 18.86 | 20.97 | 132.72 | 19.36 | -1.45 | 4.20 | 14.05 |
| ss_hot_high | 65.27 | 63.77 | 66.06 | 27.44 | 63.76 | 19.49 | 21.59 | 135.95 | 20.16 | -1.50 | 4.20 | 14.09 |
| ff_cold_low | 63.66 | 61.39 | 64.72 | 34.37 | 66.75 | 21.32 | 23.83 | 133.34 | 19.47 | -1.42 | 4.43 | 14.72 |
| ff_cold_high | 63.96 | 61.77 | 65.06 | 35.29 | 66.58 | 21.93 | 24.43 | 136.83 | 20.10 | -1.44 | 4.43 | 14.74 |
| ff_hot_low | 63.79 | 62.46 | 63.60 | 26.82 | 64.86 | 19.47 | 21.57 | 136.35 | 20.26 | -1.62 | 4.32 | 14.59 |
| ff_hot_high | 64.91 | 63.23 | 65.69 | 27.48 | 64.68 | 19.98 | 22.08 | 139.44 | 20.83 | -1.64 | 4.33 | 14.63 |
| sf_cold_low | 61.10 | 54.96 | 63.23 | 34.87 | 66.37 | 20.73 | 23.50 | 132.58 | 19.04 | -1.20 | 4.27 | 14.02 |
| sf_cold_high | 61.45 | 55.89 | 63.50 | 35.92 | 66.16 | 21.41 | 24.18 | 136.38 | 19.70 | -1.23 | 4.27 | 14.04 |
| sf_hot_low | 64.10 | 62.52 | 64.83 | 27.08 | 64.18 | 19.02 | 21.18 | 133.31 | 19.55 | -1.44 | 4.18 | 13.97 |
| sf_hot_high | 64.51 | 62.89 | 65.39 | 27.87 | 63.90 | 19.53 | 21.69 | 136.28 | 20.16 | -1.48 | 4.17 | 14.00 |
| fs_cold_low | 64.11 | 61.75 | 65.07 | 33.48 | 66.77 | 21.20 | 23.65 | 132.71 | 19.35 | -1.45 | 4.50 | 14.94 |
| fs_cold_high | 64.52 | 62.21 | 65.60 | 34.51 | 66.50 | 21.86 | 24.32 | 136.28 | 20.10 | -1.49 | 4.49 | 14.97 |
| fs_hot_low | 62.67 | 61.25 | 61.26 | 26.47 | 64.97 | 19.59 | 21.61 | 138.06 | 20.53 | -1.64 | 4.39 | 14.80 |
| fs_hot_high | 64.88 | 62.64 | 65.76 | 27.29 | 64.68 | 20.20 | 22.25 | 141.60 | 21.21 | -1.67 | 4.39 | 14.85 |

## Supply floor

The least supply current is 131.90 uA and the least tail current 18.95 uA, so the floor is 122.4 uA. It is the row `supply_current_floor` of `signoff/integrator_ota.toml`.

## Offset prediction

At typical the sizer predicts a sigma of 5.547 mV and the 30 copies give 4.367 mV, a ratio of 1.270.

## Rounds

| Round | Gain | UGBW | PM deg | Slew | Supply | Offset | Rows missed |
|---|---|---|---|---|---|---|---|
| 1 | 0.100 | 0.100 | 5.00 | 0.100 | 0.100 | 0.300 | gain_at_step_low, input_offset |
| 2 | 0.100 | 0.100 | 5.00 | 0.100 | 0.100 | 0.300 | sizing unchanged |
