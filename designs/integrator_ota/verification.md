# Integrator OTA schematic verification

Written by `ansatz-sizer verify` at commit 2ad2442 with uncommitted changes. Every deck bench of `signoff/integrator_ota.toml` was run on the schematic netlist at each corner below, and the offset from 30 mismatch copies of the block in one deck a corner.

## Rows

| Row | Limit | Worst measured | Corner | Met |
|---|---|---|---|---|
| gain | at least 60 | 60.98 | sf_cold_low | yes |
| gain_at_step_low | at least 60 | 54.66 | sf_cold_low | no |
| gain_at_step_high | at least 60 | 63.26 | sf_cold_low | yes |
| unity_gain_bandwidth | at least 20 | 23.51 | fs_hot_low | yes |
| phase_margin | at least 55 | 64.32 | ss_hot_high | yes |
| slew_rise | at least 8 | 18.04 | ss_hot_low | yes |
| slew_fall | at least 8 | 19.94 | ss_hot_low | yes |
| supply_current | at most 150 | 134.54 | fs_hot_high | yes |
| input_offset | at most 8 | 13.55 | fs_cold_high | no |

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Tail uA | Offset mean mV | Offset sigma mV | Offset mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 63.63 | 60.98 | 64.98 | 27.70 | 66.77 | 19.59 | 21.73 | 128.66 | 23.61 | -0.97 | 4.12 | 13.32 |
| tt_cold_low | 62.61 | 59.09 | 64.27 | 31.27 | 67.36 | 20.19 | 22.55 | 126.61 | 22.91 | -0.79 | 4.07 | 13.02 |
| tt_cold_high | 62.86 | 59.53 | 64.48 | 32.11 | 67.22 | 20.78 | 23.16 | 130.09 | 23.68 | -0.83 | 4.08 | 13.07 |
| tt_hot_low | 63.80 | 61.81 | 64.64 | 24.00 | 64.82 | 18.08 | 19.97 | 128.23 | 23.56 | -1.15 | 3.95 | 13.01 |
| tt_hot_high | 64.23 | 62.22 | 65.30 | 24.61 | 64.65 | 18.55 | 20.43 | 131.11 | 24.29 | -1.18 | 3.96 | 13.06 |
| ss_cold_low | 62.22 | 57.73 | 64.20 | 31.66 | 67.03 | 20.15 | 22.59 | 127.24 | 22.83 | -0.65 | 4.00 | 12.65 |
| ss_cold_high | 62.51 | 58.31 | 64.43 | 32.59 | 66.85 | 20.77 | 23.23 | 130.91 | 23.65 | -0.69 | 4.01 | 12.71 |
| ss_hot_low | 64.14 | 61.98 | 65.16 | 24.18 | 64.52 | 18.04 | 19.94 | 128.02 | 23.35 | -1.01 | 3.90 | 12.71 |
| ss_hot_high | 64.51 | 62.38 | 65.65 | 24.84 | 64.32 | 18.54 | 20.43 | 130.98 | 24.15 | -1.05 | 3.91 | 12.77 |
| ff_cold_low | 62.75 | 59.75 | 64.21 | 30.74 | 67.77 | 20.21 | 22.50 | 126.03 | 22.99 | -0.93 | 4.16 | 13.43 |
| ff_cold_high | 63.00 | 60.14 | 64.42 | 31.50 | 67.66 | 20.76 | 23.06 | 129.31 | 23.71 | -0.96 | 4.17 | 13.48 |
| ff_hot_low | 63.24 | 61.32 | 63.91 | 23.91 | 65.16 | 18.22 | 20.10 | 129.35 | 23.94 | -1.30 | 4.01 | 13.34 |
| ff_hot_high | 63.80 | 61.80 | 64.83 | 24.47 | 65.04 | 18.66 | 20.53 | 132.17 | 24.61 | -1.33 | 4.02 | 13.39 |
| sf_cold_low | 60.98 | 54.66 | 63.26 | 32.14 | 67.37 | 20.09 | 22.76 | 127.40 | 22.91 | -0.80 | 3.98 | 12.73 |
| sf_cold_high | 61.30 | 55.55 | 63.48 | 33.06 | 67.21 | 20.75 | 23.38 | 131.03 | 23.72 | -0.83 | 3.98 | 12.77 |
| sf_hot_low | 63.53 | 61.66 | 64.52 | 24.68 | 64.54 | 18.16 | 20.09 | 128.04 | 23.45 | -1.15 | 3.86 | 12.73 |
| sf_hot_high | 63.80 | 61.96 | 64.85 | 25.30 | 64.39 | 18.63 | 20.56 | 130.88 | 24.19 | -1.19 | 3.86 | 12.78 |
| fs_cold_low | 62.77 | 58.69 | 64.58 | 29.77 | 67.80 | 20.10 | 22.33 | 126.08 | 22.94 | -0.77 | 4.24 | 13.49 |
| fs_cold_high | 63.08 | 59.23 | 64.86 | 30.53 | 67.67 | 20.66 | 22.90 | 129.42 | 23.68 | -0.80 | 4.25 | 13.55 |
| fs_hot_low | 62.79 | 59.84 | 63.58 | 23.51 | 65.49 | 18.30 | 20.12 | 131.54 | 24.29 | -1.16 | 4.10 | 13.45 |
| fs_hot_high | 63.69 | 60.61 | 65.14 | 24.06 | 65.27 | 18.76 | 20.59 | 134.54 | 24.99 | -1.19 | 4.11 | 13.51 |

## Supply floor

The least supply current is 126.03 uA and the least tail current 22.83 uA, so the floor is 114.6 uA. It is the row `supply_current_floor` of `signoff/integrator_ota.toml`.

## Offset prediction

At typical the sizer predicts a sigma of 4.660 mV and the 30 copies give 4.117 mV, a ratio of 1.132.

## Rounds

| Round | Gain | UGBW | PM deg | Slew | Supply | Offset | Rows missed |
|---|---|---|---|---|---|---|---|
| 1 | 0.100 | 0.100 | 5.00 | 0.100 | 0.100 | 0.300 | gain_at_step_low, input_offset |
| 2 | 0.100 | 0.100 | 5.00 | 0.100 | 0.100 | 0.300 | sizing unchanged |
