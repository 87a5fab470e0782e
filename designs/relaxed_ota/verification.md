# Relaxed OTA schematic verification

Requirement `requirements/second_integrator.toml`, load 1 pF, clock 4.096 MHz, sizing `designs/relaxed_ota/sizing.toml`.

Written by `ansatz-sizer verify` at commit f60a107 with uncommitted changes. Every deck bench of `signoff/relaxed_ota.toml` was run on the schematic netlist at each corner below, and the offset from 30 mismatch copies of the block, 6 a deck on seeds of their own.

## Rows

| Row | Limit | Worst measured | Corner | Met |
|---|---|---|---|---|
| gain | at least 50 | 61.07 | sf_cold_low | yes |
| gain_at_step_low | at least 50 | 55.33 | sf_cold_low | yes |
| gain_at_step_high | at least 50 | 63.13 | fs_hot_low | yes |
| unity_gain_bandwidth | at least 10 | 13.94 | ss_hot_low | yes |
| phase_margin | at least 55 | 61.37 | ss_hot_high | yes |
| slew_rise | at least 4 | 9.98 | ss_hot_low | yes |
| slew_fall | at least 4 | 9.93 | ss_hot_low | yes |
| supply_current | at most 50 | 46.22 | fs_hot_high | yes |
| input_offset | at most 15 | 10.67 | fs_cold_low | yes |

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Tail uA | Offset mean mV | Offset sigma mV | Offset mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 64.63 | 62.41 | 65.75 | 16.26 | 63.91 | 10.85 | 10.91 | 43.53 | 5.60 | 0.79 | 2.98 | 9.72 |
| tt_cold_low | 63.30 | 60.44 | 64.66 | 18.01 | 65.03 | 11.11 | 11.44 | 42.51 | 5.44 | 1.13 | 3.00 | 10.14 |
| tt_cold_high | 63.59 | 60.88 | 64.93 | 18.56 | 64.79 | 11.42 | 11.73 | 43.99 | 5.61 | 1.08 | 2.99 | 10.06 |
| tt_hot_low | 64.83 | 63.23 | 65.30 | 14.00 | 61.86 | 10.09 | 10.05 | 43.45 | 5.60 | 0.39 | 2.96 | 9.28 |
| tt_hot_high | 65.44 | 63.74 | 66.32 | 14.36 | 61.65 | 10.34 | 10.28 | 44.66 | 5.76 | 0.36 | 2.96 | 9.24 |
| ss_cold_low | 62.99 | 59.60 | 64.54 | 17.97 | 64.76 | 10.99 | 11.33 | 42.10 | 5.37 | 1.48 | 2.97 | 10.39 |
| ss_cold_high | 63.30 | 60.12 | 64.83 | 18.54 | 64.53 | 11.32 | 11.65 | 43.63 | 5.56 | 1.43 | 2.96 | 10.31 |
| ss_hot_low | 65.15 | 63.45 | 65.81 | 13.94 | 61.64 | 9.98 | 9.93 | 42.90 | 5.51 | 0.72 | 2.93 | 9.52 |
| ss_hot_high | 65.65 | 63.90 | 66.58 | 14.34 | 61.37 | 10.24 | 10.18 | 44.14 | 5.69 | 0.67 | 2.93 | 9.45 |
| ff_cold_low | 63.46 | 60.89 | 64.67 | 17.98 | 65.34 | 11.22 | 11.51 | 42.91 | 5.50 | 0.78 | 3.04 | 9.90 |
| ff_cold_high | 63.73 | 61.29 | 64.96 | 18.45 | 65.19 | 11.50 | 11.79 | 44.35 | 5.67 | 0.74 | 3.03 | 9.84 |
| ff_hot_low | 64.29 | 62.67 | 64.57 | 14.13 | 62.11 | 10.26 | 10.23 | 44.33 | 5.73 | 0.06 | 3.00 | 9.05 |
| ff_hot_high | 65.07 | 63.27 | 65.96 | 14.45 | 61.94 | 10.50 | 10.45 | 45.53 | 5.87 | 0.04 | 2.99 | 9.02 |
| sf_cold_low | 61.07 | 55.33 | 63.24 | 18.03 | 65.28 | 10.92 | 11.39 | 42.30 | 5.39 | 0.77 | 2.99 | 9.73 |
| sf_cold_high | 61.43 | 56.22 | 63.50 | 18.57 | 65.10 | 11.25 | 11.68 | 43.83 | 5.56 | 0.74 | 2.98 | 9.67 |
| sf_hot_low | 64.30 | 62.53 | 65.20 | 14.09 | 61.89 | 9.98 | 9.98 | 43.09 | 5.54 | 0.06 | 2.95 | 8.90 |
| sf_hot_high | 64.63 | 62.87 | 65.62 | 14.43 | 61.69 | 10.22 | 10.19 | 44.26 | 5.69 | 0.04 | 2.94 | 8.85 |
| fs_cold_low | 64.14 | 61.24 | 65.34 | 17.70 | 65.22 | 11.20 | 11.40 | 42.72 | 5.48 | 1.52 | 3.05 | 10.67 |
| fs_cold_high | 64.49 | 61.75 | 65.77 | 18.20 | 64.88 | 11.50 | 11.70 | 44.17 | 5.67 | 1.47 | 3.04 | 10.59 |
| fs_hot_low | 63.76 | 61.84 | 63.13 | 14.10 | 62.02 | 10.41 | 10.32 | 44.89 | 5.81 | 0.73 | 3.00 | 9.72 |
| fs_hot_high | 65.35 | 62.94 | 66.39 | 14.48 | 61.78 | 10.68 | 10.59 | 46.22 | 5.98 | 0.72 | 3.02 | 9.78 |

## Supply floor

The least supply current is 42.10 uA and the least tail current 5.37 uA, so the floor is 39.4 uA. It is the row `supply_current_floor` of `signoff/relaxed_ota.toml`.

## Offset prediction

At typical the sizer predicts a sigma of 3.964 mV and the 30 copies give 2.976 mV, a ratio of 1.332.

## Rounds

| Round | Gain | UGBW | PM deg | Slew | Supply | Offset | Rows missed |
|---|---|---|---|---|---|---|---|
| 1 | 0.100 | 0.100 | 5.00 | 0.100 | 0.100 | 0.400 | none |
