# Integrator OTA sizing prediction

Written by `ansatz-sizer size` from the gm/ID tables. Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the stricter of the specification's limit and the modulator study's least figure (`designs/integrator_ota/least_opamp.toml`), with the margin.

| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |
|---|---|---|---|---|---|
| gain | at least 60 | 41.00 | 60.83 | 62.24 | sf_cold_low |
| gain_at_step_low | at least 60 | 41.00 | 60.83 | 50.32 | sf_cold_low |
| gain_at_step_high | at least 60 | 41.00 | 60.83 | 64.65 | fs_hot_low |
| unity_gain_bandwidth | at least 20 | 14.19 | 22.00 | 22.58 | fs_hot_low |
| phase_margin | at least 55 | - | 55.00 | 55.82 | ss_hot_high |
| slew_rise | at least 8 | 1.89 | 8.80 | 21.56 | ss_hot_low |
| slew_fall | at least 8 | 1.89 | 8.80 | 21.56 | ss_hot_low |
| supply_current | at most 150 | - | 150.00 | 137.89 | fs_hot_high |
| input_offset | at most 8 | - | 8.00 | 17.90 | fs_cold_low |
| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | 92 mV | sf_cold_low |

Margins spent, in the requirement's order: supply_current (0.1 to 0), input_offset (0.3 to 0), phase_margin_deg (5 to 0).
Rows given up: gain_at_step_low, gain_at_step_high, input_offset.

Unmet rows: gain_at_step_low, input_offset.

Corners with the least margin kept: fs_cold_low, fs_cold_high.

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 66.37 | 63.68 | 67.65 | 26.33 | 58.42 | 22.96 | 22.96 | 131.38 | 17.24 | 5.72 | 272 | 0.502 |
| tt_cold_low | 65.23 | 61.60 | 66.82 | 29.49 | 59.27 | 23.01 | 23.01 | 129.48 | 17.23 | 5.69 | 192 | 0.378 |
| tt_cold_high | 65.54 | 62.14 | 67.10 | 30.31 | 59.05 | 23.75 | 23.75 | 132.93 | 17.21 | 5.69 | 255 | 0.387 |
| tt_hot_low | 66.48 | 64.50 | 67.10 | 22.80 | 56.47 | 21.78 | 21.78 | 130.90 | 16.50 | 5.50 | 148 | 0.658 |
| tt_hot_high | 67.13 | 65.06 | 68.14 | 23.39 | 56.24 | 22.41 | 22.41 | 133.74 | 16.55 | 5.50 | 300 | 0.668 |
| ss_cold_low | 64.62 | 60.10 | 66.47 | 29.53 | 58.95 | 22.80 | 22.80 | 128.85 | 16.91 | 5.56 | 170 | 0.319 |
| ss_cold_high | 64.95 | 60.75 | 66.75 | 30.43 | 58.69 | 23.60 | 23.60 | 132.43 | 16.89 | 5.56 | 210 | 0.328 |
| ss_hot_low | 66.61 | 64.50 | 67.44 | 22.76 | 56.12 | 21.56 | 21.56 | 129.72 | 16.25 | 5.40 | 123 | 0.603 |
| ss_hot_high | 67.12 | 65.01 | 68.18 | 23.41 | 55.82 | 22.27 | 22.27 | 132.60 | 16.23 | 5.41 | 307 | 0.613 |
| ff_cold_low | 65.61 | 62.40 | 67.03 | 29.32 | 59.69 | 23.19 | 23.19 | 130.13 | 17.61 | 5.83 | 212 | 0.438 |
| ff_cold_high | 65.92 | 62.88 | 67.33 | 30.06 | 59.51 | 23.87 | 23.87 | 133.45 | 17.60 | 5.83 | 254 | 0.446 |
| ff_hot_low | 66.11 | 64.18 | 66.47 | 22.91 | 56.87 | 22.12 | 22.12 | 133.01 | 16.87 | 5.61 | 176 | 0.708 |
| ff_hot_high | 66.97 | 64.84 | 67.97 | 23.44 | 56.69 | 22.68 | 22.68 | 135.87 | 16.91 | 5.61 | 288 | 0.717 |
| sf_cold_low | 62.24 | 50.32 | 65.31 | 29.62 | 59.75 | 22.89 | 22.89 | 129.49 | 16.83 | 5.52 | 92 | 0.209 |
| sf_cold_high | 62.68 | 51.97 | 65.59 | 30.49 | 59.50 | 23.63 | 23.63 | 133.12 | 16.81 | 5.52 | 101 | 0.218 |
| sf_hot_low | 65.96 | 63.66 | 67.05 | 23.18 | 56.26 | 21.74 | 21.74 | 130.18 | 16.10 | 5.35 | 188 | 0.490 |
| sf_hot_high | 66.32 | 64.09 | 67.49 | 23.73 | 56.07 | 22.32 | 22.32 | 132.93 | 16.09 | 5.35 | 302 | 0.499 |
| fs_cold_low | 65.98 | 62.62 | 67.37 | 28.54 | 59.62 | 23.04 | 23.04 | 129.58 | 17.90 | 5.93 | 149 | 0.553 |
| fs_cold_high | 66.35 | 63.14 | 67.80 | 29.34 | 59.37 | 23.82 | 23.82 | 132.90 | 17.89 | 5.94 | 232 | 0.562 |
| fs_hot_low | 65.26 | 63.24 | 64.65 | 22.58 | 56.99 | 22.24 | 22.24 | 134.65 | 17.19 | 5.71 | 119 | 0.812 |
| fs_hot_high | 67.04 | 64.48 | 68.12 | 23.24 | 56.67 | 22.91 | 22.91 | 137.89 | 17.24 | 5.72 | 255 | 0.823 |

## Input common-mode window

The input common mode at which every device that must be saturated keeps VDS - VDSAT of 50 mV or more at that level and 0.1 V either side, in 5 mV steps, and the device that fails first beyond each end:

| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |
|---|---|---|---|---|---|
| typical | 0.502 | 0.332 | M2 | 0.727 | M5 |
| tt_cold_low | 0.378 | 0.233 | M2 | 0.478 | M5 |
| tt_cold_high | 0.387 | 0.232 | M2 | 0.782 | M5 |
| tt_hot_low | 0.658 | 0.468 | M2 | 0.713 | M5 |
| tt_hot_high | 0.668 | 0.468 | M2 | 1.013 | M5 |
| ss_cold_low | 0.319 | 0.224 | M6 | 0.394 | M5 |
| ss_cold_high | 0.328 | 0.223 | M6 | 0.698 | M5 |
| ss_hot_low | 0.603 | 0.408 | M2 | 0.628 | M5 |
| ss_hot_high | 0.613 | 0.408 | M2 | 0.933 | M5 |
| ff_cold_low | 0.438 | 0.293 | M2 | 0.558 | M5 |
| ff_cold_high | 0.446 | 0.291 | M2 | 0.861 | M5 |
| ff_hot_low | 0.708 | 0.528 | M2 | 0.788 | M5 |
| ff_hot_high | 0.717 | 0.527 | M2 | 1.092 | M5 |
| sf_cold_low | 0.209 | 0.219 | M6 | 0.344 | M5 |
| sf_cold_high | 0.218 | 0.223 | M6 | 0.653 | M5 |
| sf_hot_low | 0.490 | 0.275 | M2 | 0.585 | M5 |
| sf_hot_high | 0.499 | 0.279 | M2 | 0.889 | M5 |
| fs_cold_low | 0.553 | 0.428 | M2 | 0.608 | M5 |
| fs_cold_high | 0.562 | 0.432 | M2 | 0.912 | M5 |
| fs_hot_low | 0.812 | 0.667 | M2 | 0.837 | M5 |
| fs_hot_high | 0.823 | 0.663 | M2 | 1.138 | M5 |

One level for every corner would have to lie in the common window, which is empty (the highest low end is 0.667 V, the least high end 0.344 V).

## Fingers and the nf form at an extreme corner

At sf_cold_low, the drain current of each current source at the bias point of the sizing, modelled finger by finger as Magic extracts it, and read again as one instance of the total width with nf fingers, which the kit's corner models shift by another vth0:

| Device | Fingers | Finger by finger uA | nf form uA | Difference |
|---|---|---|---|---|
| M5 | 26 | 15.545 | 16.469 | +5.9% |
| M7 | 160 | 102.601 | 108.560 | +5.8% |
| M10 | 1 | 0.624 | 0.624 | +0.0% |

## Offset sigma factors

The random offset is the threshold mismatch of the pair and the mirror, multiplied by a factor measured on the schematic by `ansatz-sizer offset-factor` (`designs/integrator_ota/offset_factors.toml`), each process at one corner, on the sizing with M1 L 0.75 um, 24 fingers, M3 L 0.5 um, 8 fingers:

| Process | Corner | Copies | Measured sigma mV | Predicted sigma mV | Factor |
|---|---|---|---|---|---|
| tt | typical | 120 | 5.695 | 5.546 | 1.027 |
| ss | ss_cold_low | 120 | 5.567 | 5.415 | 1.028 |
| ff | ff_cold_low | 120 | 5.811 | 5.666 | 1.026 |
| sf | sf_cold_low | 120 | 5.541 | 5.410 | 1.024 |
| fs | fs_cold_low | 120 | 5.895 | 5.723 | 1.030 |
