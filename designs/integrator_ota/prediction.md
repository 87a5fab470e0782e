# Integrator OTA sizing prediction

Written by `ansatz-sizer size` from the gm/ID tables and `requirements/first_integrator.toml` (load 2 pF, clock 4.096 MHz). Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the stricter of the specification's limit and the modulator study's least figure (`designs/integrator_ota/least_opamp.toml`), with the margin.

| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |
|---|---|---|---|---|---|
| gain | at least 60 | 42.00 | 60.83 | 61.09 | sf_cold_low |
| gain_at_step_low | at least 60 | 42.00 | 60.83 | 54.78 | sf_cold_low |
| gain_at_step_high | at least 60 | 42.00 | 60.83 | 61.26 | fs_hot_low |
| unity_gain_bandwidth | at least 20 | 12.65 | 22.00 | 22.43 | fs_hot_low |
| phase_margin | at least 55 | - | 55.00 | 56.34 | ss_hot_high |
| slew_rise | at least 8 | 1.50 | 8.80 | 20.99 | fs_hot_low |
| slew_fall | at least 8 | 1.50 | 8.80 | 20.99 | fs_hot_low |
| supply_current | at most 150 | - | 150.00 | 141.65 | fs_hot_high |
| input_offset | at most 8 | - | 8.00 | 17.78 | fs_cold_low |
| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | 87 mV | ss_hot_low |

Margins spent, in the requirement's order: supply_current (0.1 to 0), input_offset (0.3 to 0), phase_margin_deg (5 to 0).
Rows given up: gain_at_step_low, gain_at_step_high, input_offset.

Unmet rows: gain_at_step_low, gain_at_step_high, input_offset.

Corners with the least margin kept: fs_cold_low, fs_cold_high.

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 64.45 | 62.49 | 65.44 | 26.17 | 58.71 | 22.96 | 22.96 | 134.68 | 17.14 | 5.70 | 288 | 0.553 |
| tt_cold_low | 63.37 | 60.81 | 64.58 | 29.23 | 59.47 | 22.95 | 22.95 | 132.62 | 17.22 | 5.68 | 165 | 0.425 |
| tt_cold_high | 63.68 | 61.24 | 64.89 | 30.10 | 59.22 | 23.76 | 23.76 | 136.26 | 17.18 | 5.68 | 276 | 0.433 |
| tt_hot_low | 64.36 | 63.07 | 64.45 | 22.55 | 57.20 | 21.67 | 21.67 | 134.03 | 16.58 | 5.52 | 117 | 0.715 |
| tt_hot_high | 65.23 | 63.71 | 65.98 | 23.22 | 56.88 | 22.39 | 22.39 | 137.19 | 16.63 | 5.52 | 320 | 0.724 |
| ss_cold_low | 62.90 | 59.81 | 64.29 | 29.20 | 59.08 | 22.70 | 22.70 | 131.89 | 16.96 | 5.57 | 141 | 0.364 |
| ss_cold_high | 63.22 | 60.32 | 64.60 | 30.19 | 58.75 | 23.60 | 23.60 | 135.71 | 16.89 | 5.56 | 252 | 0.374 |
| ss_hot_low | 64.64 | 63.24 | 65.01 | 22.45 | 56.78 | 21.37 | 21.37 | 132.71 | 16.31 | 5.42 | 87 | 0.662 |
| ss_hot_high | 65.30 | 63.79 | 66.10 | 23.23 | 56.34 | 22.23 | 22.23 | 135.96 | 16.28 | 5.42 | 332 | 0.673 |
| ff_cold_low | 63.67 | 61.37 | 64.74 | 29.09 | 59.97 | 23.15 | 23.15 | 133.33 | 17.55 | 5.81 | 187 | 0.485 |
| ff_cold_high | 63.99 | 61.78 | 65.09 | 29.89 | 59.77 | 23.89 | 23.89 | 136.83 | 17.52 | 5.81 | 273 | 0.493 |
| ff_hot_low | 63.82 | 62.47 | 63.63 | 22.72 | 57.68 | 22.11 | 22.11 | 136.37 | 16.97 | 5.62 | 158 | 0.754 |
| ff_hot_high | 64.94 | 63.23 | 65.73 | 23.29 | 57.45 | 22.70 | 22.70 | 139.47 | 17.00 | 5.62 | 294 | 0.763 |
| sf_cold_low | 61.09 | 54.78 | 63.25 | 29.49 | 59.52 | 22.85 | 22.85 | 132.59 | 16.91 | 5.54 | 133 | 0.254 |
| sf_cold_high | 61.41 | 55.56 | 63.51 | 30.38 | 59.28 | 23.63 | 23.63 | 136.39 | 16.87 | 5.54 | 142 | 0.263 |
| sf_hot_low | 64.14 | 62.55 | 64.87 | 22.92 | 56.83 | 21.64 | 21.64 | 133.31 | 16.19 | 5.38 | 152 | 0.550 |
| sf_hot_high | 64.53 | 62.90 | 65.43 | 23.53 | 56.58 | 22.30 | 22.30 | 136.30 | 16.15 | 5.38 | 307 | 0.559 |
| fs_cold_low | 64.11 | 61.68 | 65.08 | 28.33 | 60.02 | 22.95 | 22.95 | 132.72 | 17.78 | 5.89 | 124 | 0.599 |
| fs_cold_high | 64.52 | 62.18 | 65.63 | 29.23 | 59.69 | 23.82 | 23.82 | 136.30 | 17.75 | 5.90 | 251 | 0.608 |
| fs_hot_low | 62.67 | 61.22 | 61.26 | 22.43 | 57.84 | 20.99 | 20.99 | 138.09 | 17.21 | 5.70 | 113 | 0.844 |
| fs_hot_high | 64.89 | 62.62 | 65.79 | 23.12 | 57.46 | 21.83 | 21.83 | 141.65 | 17.26 | 5.70 | 249 | 0.856 |

## Devices

Finger by finger, as `sizing.toml` gives them.

| Device | Kind | L um | Finger width um | Fingers |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 0.75 | 2 | 24 |
| M2 | pfet_01v8_lvt | 0.75 | 2 | 24 |
| M3 | nfet_01v8_lvt | 0.5 | 1 | 8 |
| M4 | nfet_01v8_lvt | 0.5 | 1 | 8 |
| M5 | pfet_01v8_lvt | 2 | 2 | 32 |
| M6 | nfet_01v8_lvt | 0.5 | 1 | 81 |
| M7 | pfet_01v8_lvt | 2 | 2 | 160 |
| M8 | pfet_01v8_lvt | 2 | 2 | 4 |
| M10 | pfet_01v8_lvt | 2 | 2 | 1 |
| M11 | nfet_01v8_lvt | 1 | 1 | 1 |
| CC | cap_mim_m3_1 | 18 by 18 | - | 1 unit |

## Input common-mode window

The input common mode at which every device that must be saturated keeps VDS - VDSAT of 50 mV or more at that level and 0.1 V either side, in 5 mV steps, and the device that fails first beyond each end:

| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |
|---|---|---|---|---|---|
| typical | 0.553 | 0.358 | M2 | 0.753 | M5 |
| tt_cold_low | 0.425 | 0.255 | M2 | 0.495 | M5 |
| tt_cold_high | 0.433 | 0.258 | M2 | 0.803 | M5 |
| tt_hot_low | 0.715 | 0.500 | M2 | 0.735 | M5 |
| tt_hot_high | 0.724 | 0.499 | M2 | 1.044 | M5 |
| ss_cold_low | 0.364 | 0.224 | M6 | 0.414 | M5 |
| ss_cold_high | 0.374 | 0.229 | M6 | 0.719 | M5 |
| ss_hot_low | 0.662 | 0.437 | M2 | 0.652 | M5 |
| ss_hot_high | 0.673 | 0.438 | M2 | 0.958 | M5 |
| ff_cold_low | 0.485 | 0.320 | M2 | 0.580 | M5 |
| ff_cold_high | 0.493 | 0.318 | M2 | 0.888 | M5 |
| ff_hot_low | 0.754 | 0.564 | M2 | 0.819 | M5 |
| ff_hot_high | 0.763 | 0.563 | M2 | 1.123 | M5 |
| sf_cold_low | 0.254 | 0.224 | M6 | 0.364 | M5 |
| sf_cold_high | 0.263 | 0.228 | M6 | 0.673 | M5 |
| sf_hot_low | 0.550 | 0.305 | M2 | 0.610 | M5 |
| sf_hot_high | 0.559 | 0.309 | M2 | 0.914 | M5 |
| fs_cold_low | 0.599 | 0.454 | M2 | 0.629 | M5 |
| fs_cold_high | 0.608 | 0.458 | M2 | 0.938 | M5 |
| fs_hot_low | 0.844 | 0.704 | M1 | 0.864 | M5 |
| fs_hot_high | 0.856 | 0.706 | M1 | 1.171 | M5 |

One level for every corner would have to lie in the common window, which is empty (the highest low end is 0.706 V, the least high end 0.364 V).

## Fingers and the nf form at an extreme corner

At sf_cold_low, the drain current of each current source at the bias point of the sizing, modelled finger by finger as Magic extracts it, and read again as one instance of the total width with nf fingers, which the kit's corner models shift by another vth0:

| Device | Fingers | Finger by finger uA | nf form uA | Difference |
|---|---|---|---|---|
| M5 | 32 | 19.041 | 20.172 | +5.9% |
| M7 | 160 | 102.235 | 108.182 | +5.8% |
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
