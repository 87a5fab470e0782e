# Integrator OTA sizing prediction

Written by `ansatz-sizer size` from the gm/ID tables. Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the stricter of the specification's limit and the modulator study's least figure (`designs/integrator_ota/least_opamp.toml`), with the margin.

| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |
|---|---|---|---|---|---|
| gain | at least 60 | 41.00 | 60.83 | 60.91 | sf_cold_low |
| gain_at_step_low | at least 60 | 41.00 | 60.83 | 54.01 | sf_cold_low |
| gain_at_step_high | at least 60 | 41.00 | 60.83 | 63.26 | sf_cold_low |
| unity_gain_bandwidth | at least 20 | 14.19 | 22.00 | 22.25 | fs_hot_low |
| phase_margin | at least 55 | - | 60.00 | 60.80 | ss_hot_high |
| slew_rise | at least 8 | 1.89 | 8.80 | 22.88 | ss_hot_low |
| slew_fall | at least 8 | 1.89 | 8.80 | 22.88 | ss_hot_low |
| supply_current | at most 150 | - | 135.00 | 134.86 | fs_hot_high |
| input_offset | at most 8 | - | 6.15 | 14.77 | fs_cold_high |
| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | 24 mV | sf_cold_low |

Unmet rows: gain_at_step_low, input_offset.

Corners with the least margin kept: sf_cold_low, sf_cold_high.

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 63.64 | 60.95 | 65.00 | 26.18 | 63.55 | 24.36 | 24.36 | 128.66 | 14.10 | 4.66 | 178 | 0.481 |
| tt_cold_low | 62.60 | 59.01 | 64.28 | 29.52 | 64.22 | 24.58 | 24.58 | 126.61 | 14.10 | 4.61 | 88 | 0.362 |
| tt_cold_high | 62.88 | 59.50 | 64.50 | 30.33 | 64.05 | 25.37 | 25.37 | 130.09 | 14.09 | 4.61 | 159 | 0.370 |
| tt_hot_low | 63.82 | 61.81 | 64.67 | 22.68 | 61.35 | 22.95 | 22.95 | 128.25 | 13.48 | 4.46 | 46 | 0.634 |
| tt_hot_high | 64.28 | 62.25 | 65.34 | 23.25 | 61.18 | 23.62 | 23.62 | 131.14 | 13.55 | 4.47 | 208 | 0.642 |
| ss_cold_low | 62.19 | 57.61 | 64.21 | 29.84 | 63.84 | 24.57 | 24.57 | 127.04 | 13.94 | 4.51 | 74 | 0.299 |
| ss_cold_high | 62.49 | 58.20 | 64.43 | 30.71 | 63.65 | 25.42 | 25.42 | 130.71 | 13.93 | 4.51 | 103 | 0.307 |
| ss_hot_low | 64.16 | 61.96 | 65.18 | 22.80 | 61.02 | 22.88 | 22.88 | 127.87 | 13.19 | 4.39 | 28 | 0.576 |
| ss_hot_high | 64.54 | 62.38 | 65.69 | 23.42 | 60.80 | 23.61 | 23.61 | 130.84 | 13.19 | 4.40 | 211 | 0.584 |
| ff_cold_low | 62.78 | 59.76 | 64.24 | 29.09 | 64.68 | 24.57 | 24.57 | 126.21 | 14.31 | 4.72 | 101 | 0.427 |
| ff_cold_high | 63.01 | 60.12 | 64.46 | 29.81 | 64.55 | 25.31 | 25.31 | 129.50 | 14.32 | 4.73 | 165 | 0.434 |
| ff_hot_low | 63.27 | 61.34 | 63.95 | 22.63 | 61.75 | 23.16 | 23.16 | 129.52 | 13.88 | 4.54 | 68 | 0.687 |
| ff_hot_high | 63.85 | 61.84 | 64.88 | 23.15 | 61.62 | 23.75 | 23.75 | 132.35 | 13.94 | 4.55 | 198 | 0.695 |
| sf_cold_low | 60.91 | 54.01 | 63.26 | 30.25 | 64.19 | 24.66 | 24.66 | 127.03 | 13.68 | 4.48 | 24 | 0.228 |
| sf_cold_high | 61.25 | 55.07 | 63.48 | 31.15 | 64.01 | 25.51 | 25.51 | 130.66 | 13.67 | 4.48 | 32 | 0.236 |
| sf_hot_low | 63.57 | 61.69 | 64.56 | 23.26 | 61.02 | 23.07 | 23.07 | 127.77 | 13.17 | 4.34 | 56 | 0.502 |
| sf_hot_high | 63.84 | 61.99 | 64.89 | 23.85 | 60.83 | 23.76 | 23.76 | 130.62 | 13.23 | 4.35 | 257 | 0.510 |
| fs_cold_low | 62.77 | 58.66 | 64.60 | 28.17 | 64.77 | 24.43 | 24.43 | 126.38 | 14.76 | 4.81 | 76 | 0.500 |
| fs_cold_high | 63.06 | 59.14 | 64.87 | 28.89 | 64.62 | 25.19 | 25.19 | 129.73 | 14.77 | 4.82 | 111 | 0.509 |
| fs_hot_low | 62.78 | 59.77 | 63.59 | 22.25 | 62.07 | 23.26 | 23.26 | 131.84 | 13.95 | 4.63 | 51 | 0.748 |
| fs_hot_high | 63.69 | 60.57 | 65.17 | 22.78 | 61.91 | 23.87 | 23.87 | 134.86 | 14.01 | 4.64 | 136 | 0.757 |

## Input common-mode window

The input common mode at which every device that must be saturated keeps VDS - VDSAT of 50 mV or more at that level and 0.1 V either side, in 5 mV steps, and the device that fails first beyond each end:

| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |
|---|---|---|---|---|---|
| typical | 0.481 | 0.306 | M2 | 0.701 | M5 |
| tt_cold_low | 0.362 | 0.212 | M2 | 0.452 | M5 |
| tt_cold_high | 0.370 | 0.215 | M2 | 0.760 | M5 |
| tt_hot_low | 0.634 | 0.434 | M2 | 0.679 | M5 |
| tt_hot_high | 0.642 | 0.432 | M2 | 0.982 | M5 |
| ss_cold_low | 0.299 | 0.209 | M6 | 0.374 | M5 |
| ss_cold_high | 0.307 | 0.207 | M6 | 0.677 | M5 |
| ss_hot_low | 0.576 | 0.376 | M2 | 0.601 | M5 |
| ss_hot_high | 0.584 | 0.374 | M2 | 0.909 | M5 |
| ff_cold_low | 0.427 | 0.272 | M2 | 0.532 | M5 |
| ff_cold_high | 0.434 | 0.274 | M2 | 0.834 | M5 |
| ff_hot_low | 0.687 | 0.497 | M1 | 0.757 | M5 |
| ff_hot_high | 0.695 | 0.495 | M1 | 1.060 | M5 |
| sf_cold_low | 0.228 | 0.208 | M6 | 0.328 | M5 |
| sf_cold_high | 0.236 | 0.206 | M6 | 0.631 | M5 |
| sf_hot_low | 0.502 | 0.252 | M2 | 0.562 | M5 |
| sf_hot_high | 0.510 | 0.255 | M2 | 0.865 | M5 |
| fs_cold_low | 0.500 | 0.400 | M2 | 0.580 | M5 |
| fs_cold_high | 0.509 | 0.399 | M2 | 0.884 | M5 |
| fs_hot_low | 0.748 | 0.623 | M2 | 0.798 | M5 |
| fs_hot_high | 0.757 | 0.622 | M2 | 1.102 | M5 |

One level for every corner would have to lie in the common window, which is empty (the highest low end is 0.623 V, the least high end 0.328 V).

## Finger count at an extreme corner

At sf_cold_low, the drain current of each current source at the bias point of the blended tables, read again from the single-finger table:

| Device | Fingers | Blended table uA | Single-finger table uA | Difference |
|---|---|---|---|---|
| M5 | 38 | 22.855 | 21.552 | -5.7% |
| M7 | 144 | 93.273 | 88.069 | -5.6% |
| M10 | 1 | 0.596 | 0.596 | +0.0% |
