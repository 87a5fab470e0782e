# Integrator OTA schematic verification

Written by `ansatz-sizer verify` at commit 9605361 with uncommitted changes. Every deck bench of `signoff/integrator_ota.toml` was run on the schematic netlist at each corner below, and the offset from 30 mismatch copies of the block in one deck a corner.

## Rows

| Row | Limit | Worst measured | Corner | Met |
|---|---|---|---|---|
| gain | at least 60 | 62.15 | fs_hot_low | yes |
| gain_at_step_low | at least 60 | 59.11 | fs_hot_low | no |
| gain_at_step_high | at least 60 | 62.05 | fs_hot_low | yes |
| unity_gain_bandwidth | at least 20 | 23.74 | tt_hot_high | yes |
| phase_margin | at least 55 | 64.82 | ss_hot_low | yes |
| slew_rise | at least 8 | 16.96 | sf_hot_low | yes |
| slew_fall | at least 8 | 18.16 | ss_hot_low | yes |
| supply_current | at most 150 | 132.26 | fs_hot_high | yes |
| input_offset | at most 8 | 16.01 | fs_cold_high | no |

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Tail uA | Offset mean mV | Offset sigma mV | Offset mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 65.51 | 64.83 | 65.84 | 27.01 | 66.95 | 18.06 | 19.84 | 128.04 | 18.91 | -0.16 | 5.04 | 15.27 |
| tt_cold_low | 63.85 | 62.39 | 64.60 | 29.84 | 68.01 | 18.66 | 20.89 | 127.11 | 18.45 | -0.01 | 5.09 | 15.26 |
| tt_cold_high | 65.84 | 65.43 | 66.11 | 29.65 | 68.29 | 18.72 | 20.88 | 127.61 | 18.55 | -0.14 | 5.16 | 15.63 |
| tt_hot_low | 63.72 | 61.88 | 64.15 | 23.74 | 65.15 | 17.06 | 18.22 | 129.24 | 19.37 | -0.23 | 4.86 | 14.82 |
| tt_hot_high | 66.01 | 65.86 | 65.71 | 23.74 | 65.31 | 17.09 | 18.32 | 129.60 | 19.43 | -0.32 | 4.91 | 15.04 |
| ss_cold_low | 63.41 | 61.57 | 64.34 | 29.97 | 67.74 | 18.59 | 20.83 | 127.74 | 18.38 | 0.03 | 5.00 | 15.04 |
| ss_cold_high | 65.69 | 65.21 | 66.05 | 29.82 | 68.01 | 18.67 | 20.90 | 128.26 | 18.49 | -0.11 | 5.08 | 15.34 |
| ss_hot_low | 63.71 | 61.44 | 64.56 | 23.78 | 64.82 | 16.96 | 18.16 | 129.16 | 19.25 | -0.19 | 4.79 | 14.57 |
| ss_hot_high | 66.23 | 65.91 | 66.24 | 23.80 | 64.98 | 17.01 | 18.27 | 129.51 | 19.31 | -0.29 | 4.84 | 14.80 |
| ff_cold_low | 64.14 | 62.91 | 64.73 | 29.67 | 68.30 | 18.73 | 20.82 | 126.61 | 18.54 | -0.04 | 5.18 | 15.58 |
| ff_cold_high | 65.93 | 65.59 | 66.12 | 29.45 | 68.60 | 18.78 | 20.86 | 127.11 | 18.63 | -0.16 | 5.26 | 15.94 |
| ff_hot_low | 63.42 | 61.95 | 63.21 | 23.80 | 65.47 | 17.26 | 18.38 | 130.18 | 19.64 | -0.26 | 4.93 | 15.07 |
| ff_hot_high | 65.57 | 65.67 | 64.77 | 23.79 | 65.64 | 17.27 | 18.47 | 130.55 | 19.69 | -0.35 | 4.98 | 15.28 |
| sf_cold_low | 63.12 | 61.34 | 64.07 | 30.03 | 68.21 | 18.61 | 20.91 | 128.37 | 18.36 | 0.10 | 5.03 | 15.17 |
| sf_cold_high | 65.42 | 64.92 | 65.79 | 29.92 | 68.44 | 18.72 | 21.01 | 128.90 | 18.47 | -0.06 | 5.09 | 15.34 |
| sf_hot_low | 63.90 | 62.37 | 64.57 | 23.93 | 65.18 | 16.96 | 18.26 | 129.46 | 19.22 | -0.13 | 4.80 | 14.52 |
| sf_hot_high | 65.98 | 65.65 | 66.07 | 23.90 | 65.39 | 17.01 | 18.32 | 129.82 | 19.28 | -0.25 | 4.84 | 14.77 |
| fs_cold_low | 64.00 | 62.07 | 64.77 | 29.46 | 67.94 | 18.70 | 20.70 | 126.25 | 18.59 | -0.10 | 5.19 | 15.66 |
| fs_cold_high | 66.14 | 65.79 | 66.27 | 29.27 | 68.22 | 18.74 | 20.78 | 126.73 | 18.68 | -0.22 | 5.27 | 16.01 |
| fs_hot_low | 62.15 | 59.11 | 62.05 | 23.81 | 65.27 | 17.49 | 18.44 | 131.88 | 19.99 | -0.34 | 4.96 | 15.21 |
| fs_hot_high | 65.41 | 65.63 | 64.07 | 23.93 | 65.30 | 17.53 | 18.67 | 132.26 | 20.04 | -0.40 | 4.99 | 15.37 |

## Supply floor

The least supply current is 126.25 uA and the least tail current 18.36 uA, so the floor is 117.1 uA. It is the row `supply_current_floor` of `signoff/integrator_ota.toml`.

## Offset prediction

At typical the sizer predicts a sigma of 4.831 mV and the 30 copies give 5.036 mV, a ratio of 0.959.

## Rounds

| Round | Gain | UGBW | PM deg | Slew | Supply | Offset | Rows missed |
|---|---|---|---|---|---|---|---|
| 1 | 0.100 | 0.100 | 5.00 | 0.100 | 0.100 | 0.300 | gain_at_step_low, input_offset |
| 2 | 0.100 | 0.100 | 5.00 | 0.100 | 0.100 | 0.300 | sizing unchanged |
