# Relaxed OTA sizing prediction

Written by `ansatz-sizer size` from the gm/ID tables and `requirements/second_integrator.toml` (load 1 pF, clock 4.096 MHz). Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the stricter of the specification's limit and the modulator study's least figure (`designs/relaxed_ota/least_opamp.toml`), with the margin.

| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |
|---|---|---|---|---|---|
| gain | at least 50 | 41.00 | 50.83 | 61.06 | sf_cold_low |
| gain_at_step_low | at least 50 | 41.00 | 50.83 | 54.94 | sf_cold_low |
| gain_at_step_high | at least 50 | 41.00 | 50.83 | 63.13 | fs_hot_low |
| unity_gain_bandwidth | at least 10 | 1.41 | 11.00 | 11.41 | ss_hot_low |
| phase_margin | at least 55 | - | 55.00 | 55.05 | ss_hot_high |
| slew_rise | at least 4 | 0.40 | 4.40 | 8.96 | fs_hot_low |
| slew_fall | at least 4 | 0.40 | 4.40 | 8.96 | fs_hot_low |
| supply_current | at most 50 | - | 50.00 | 46.24 | fs_hot_high |
| input_offset | at most 15 | - | 15.00 | 12.93 | fs_cold_low |
| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | 132 mV | ss_hot_low |

Margins spent, in the requirement's order: supply_current (0.1 to 0), phase_margin_deg (5 to 0), input_offset (0.4004 to 0).
Rows given up: none.

Unmet rows: none.

Corners with the least margin kept: ss_hot_low, tt_hot_low.

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 64.65 | 62.39 | 65.79 | 13.30 | 58.01 | 10.62 | 10.62 | 43.53 | 11.94 | 3.96 | 293 | 0.536 |
| tt_cold_low | 63.29 | 60.36 | 64.67 | 14.70 | 59.42 | 10.55 | 10.55 | 42.51 | 12.39 | 4.01 | 198 | 0.409 |
| tt_cold_high | 63.58 | 60.80 | 64.95 | 15.13 | 59.13 | 10.89 | 10.89 | 43.99 | 12.32 | 3.99 | 272 | 0.418 |
| tt_hot_low | 64.87 | 63.25 | 65.35 | 11.48 | 55.61 | 10.13 | 10.13 | 43.45 | 12.14 | 3.93 | 159 | 0.696 |
| tt_hot_high | 65.49 | 63.77 | 66.38 | 11.78 | 55.32 | 10.42 | 10.42 | 44.67 | 12.14 | 3.92 | 311 | 0.706 |
| ss_cold_low | 62.96 | 59.49 | 64.54 | 14.64 | 59.20 | 10.44 | 10.44 | 42.10 | 12.59 | 3.96 | 176 | 0.349 |
| ss_cold_high | 63.27 | 59.99 | 64.82 | 15.11 | 58.85 | 10.81 | 10.81 | 43.63 | 12.51 | 3.94 | 254 | 0.359 |
| ss_hot_low | 65.18 | 63.44 | 65.85 | 11.41 | 55.42 | 10.00 | 10.00 | 42.90 | 11.69 | 3.89 | 132 | 0.643 |
| ss_hot_high | 65.68 | 63.91 | 66.62 | 11.74 | 55.05 | 10.33 | 10.33 | 44.14 | 11.71 | 3.88 | 330 | 0.653 |
| ff_cold_low | 63.47 | 60.84 | 64.71 | 14.71 | 59.71 | 10.66 | 10.66 | 42.91 | 12.19 | 4.05 | 219 | 0.469 |
| ff_cold_high | 63.76 | 61.26 | 65.00 | 15.10 | 59.48 | 10.97 | 10.97 | 44.35 | 12.14 | 4.05 | 275 | 0.478 |
| ff_hot_low | 64.36 | 62.74 | 64.62 | 11.60 | 55.82 | 10.33 | 10.33 | 44.33 | 12.59 | 3.97 | 194 | 0.740 |
| ff_hot_high | 65.13 | 63.32 | 66.03 | 11.86 | 55.60 | 10.58 | 10.58 | 45.54 | 12.58 | 3.96 | 277 | 0.749 |
| sf_cold_low | 61.06 | 54.94 | 63.27 | 14.75 | 59.71 | 10.49 | 10.49 | 42.30 | 11.96 | 3.98 | 136 | 0.239 |
| sf_cold_high | 61.47 | 56.16 | 63.56 | 15.19 | 59.43 | 10.82 | 10.82 | 43.83 | 11.92 | 3.97 | 144 | 0.248 |
| sf_hot_low | 64.36 | 62.57 | 65.27 | 11.56 | 55.60 | 10.07 | 10.07 | 43.09 | 12.41 | 3.91 | 197 | 0.530 |
| sf_hot_high | 64.70 | 62.95 | 65.70 | 11.84 | 55.35 | 10.34 | 10.34 | 44.26 | 12.42 | 3.90 | 267 | 0.539 |
| fs_cold_low | 64.12 | 61.20 | 65.34 | 14.43 | 59.53 | 10.60 | 10.60 | 42.73 | 12.93 | 4.06 | 156 | 0.584 |
| fs_cold_high | 64.47 | 61.66 | 65.77 | 14.85 | 59.22 | 10.95 | 10.95 | 44.18 | 12.86 | 4.05 | 246 | 0.593 |
| fs_hot_low | 63.77 | 61.83 | 63.13 | 11.54 | 55.82 | 8.96 | 8.96 | 44.89 | 11.90 | 3.97 | 146 | 0.836 |
| fs_hot_high | 65.37 | 62.92 | 66.43 | 11.86 | 55.50 | 9.28 | 9.28 | 46.24 | 11.91 | 3.96 | 267 | 0.847 |

## Devices

Finger by finger, as `sizing.toml` gives them.

| Device | Kind | L um | Finger width um | Fingers |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 1 | 2 | 16 |
| M2 | pfet_01v8_lvt | 1 | 2 | 16 |
| M3 | nfet_01v8_lvt | 1.5 | 1 | 4 |
| M4 | nfet_01v8_lvt | 1.5 | 1 | 4 |
| M5 | pfet_01v8_lvt | 2 | 2 | 9 |
| M6 | nfet_01v8_lvt | 0.35 | 1 | 32 |
| M7 | pfet_01v8_lvt | 2 | 2 | 40 |
| M8 | pfet_01v8_lvt | 2 | 2 | 4 |
| M10 | pfet_01v8_lvt | 2 | 2 | 1 |
| M11 | nfet_01v8_lvt | 1 | 1 | 1 |
| CC | cap_mim_m3_1 | 14 by 14 | - | 1 unit |

## Input common-mode window

The input common mode at which every device that must be saturated keeps VDS - VDSAT of 50 mV or more at that level and 0.1 V either side, in 5 mV steps, and the device that fails first beyond each end:

| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |
|---|---|---|---|---|---|
| typical | 0.536 | 0.341 | M2 | 0.771 | M5 |
| tt_cold_low | 0.409 | 0.249 | M2 | 0.514 | M5 |
| tt_cold_high | 0.418 | 0.248 | M2 | 0.818 | M5 |
| tt_hot_low | 0.696 | 0.481 | M1 | 0.761 | M5 |
| tt_hot_high | 0.706 | 0.481 | M1 | 1.066 | M5 |
| ss_cold_low | 0.349 | 0.209 | M6 | 0.429 | M5 |
| ss_cold_high | 0.359 | 0.209 | M6 | 0.739 | M5 |
| ss_hot_low | 0.643 | 0.418 | M2 | 0.678 | M5 |
| ss_hot_high | 0.653 | 0.423 | M2 | 0.983 | M5 |
| ff_cold_low | 0.469 | 0.304 | M2 | 0.594 | M5 |
| ff_cold_high | 0.478 | 0.303 | M2 | 0.898 | M5 |
| ff_hot_low | 0.740 | 0.550 | M1 | 0.840 | M5 |
| ff_hot_high | 0.749 | 0.549 | M1 | 1.144 | M5 |
| sf_cold_low | 0.239 | 0.209 | M6 | 0.384 | M5 |
| sf_cold_high | 0.248 | 0.208 | M6 | 0.688 | M5 |
| sf_hot_low | 0.530 | 0.295 | M1 | 0.635 | M5 |
| sf_hot_high | 0.539 | 0.299 | M1 | 0.939 | M5 |
| fs_cold_low | 0.584 | 0.449 | M2 | 0.644 | M5 |
| fs_cold_high | 0.593 | 0.448 | M2 | 0.948 | M5 |
| fs_hot_low | 0.836 | 0.676 | M2 | 0.886 | M5 |
| fs_hot_high | 0.847 | 0.677 | M2 | 1.192 | M5 |

One level for every corner would have to lie in the common window, which is empty (the highest low end is 0.677 V, the least high end 0.384 V).

## Fingers and the nf form at an extreme corner

At sf_cold_low, the drain current of each current source at the bias point of the sizing, modelled finger by finger as Magic extracts it, and read again as one instance of the total width with nf fingers, which the kit's corner models shift by another vth0:

| Device | Fingers | Finger by finger uA | nf form uA | Difference |
|---|---|---|---|---|
| M5 | 9 | 5.386 | 5.689 | +5.6% |
| M7 | 40 | 25.589 | 27.077 | +5.8% |
| M10 | 1 | 0.624 | 0.624 | +0.0% |

## Offset sigma factors

The random offset is the threshold mismatch of the pair and the mirror, multiplied by a factor measured on the schematic by `ansatz-sizer offset-factor` (`designs/relaxed_ota/offset_factors.toml`), each process at one corner, on the sizing with M1 L 1 um, 16 fingers, M3 L 1.5 um, 4 fingers:

| Process | Corner | Copies | Measured sigma mV | Predicted sigma mV | Factor |
|---|---|---|---|---|---|
| tt | typical | 120 | 3.964 | 4.197 | 0.945 |
| ss | ss_cold_low | 120 | 3.956 | 4.179 | 0.947 |
| ff | ff_cold_low | 120 | 4.055 | 4.309 | 0.941 |
| sf | sf_cold_low | 120 | 3.982 | 4.200 | 0.948 |
| fs | fs_cold_low | 120 | 4.061 | 4.310 | 0.942 |
