# Relaxed OTA sizing prediction

Written by `ansatz-sizer size` from the gm/ID tables and `requirements/second_integrator.toml` (load 1 pF, clock 4.096 MHz). Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the stricter of the specification's limit and the modulator study's least figure (`designs/relaxed_ota/least_opamp.toml`), with the margin.

| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |
|---|---|---|---|---|---|
| gain | at least 50 | 41.00 | 50.83 | 60.66 | sf_cold_low |
| gain_at_step_low | at least 50 | 41.00 | 50.83 | 54.23 | sf_cold_low |
| gain_at_step_high | at least 50 | 41.00 | 50.83 | 62.82 | sf_cold_low |
| unity_gain_bandwidth | at least 10 | 1.41 | 11.00 | 11.45 | ss_hot_low |
| phase_margin | at least 55 | - | 55.00 | 56.68 | ss_hot_high |
| slew_rise | at least 4 | 0.40 | 4.40 | 9.97 | fs_hot_low |
| slew_fall | at least 4 | 0.40 | 4.40 | 9.97 | fs_hot_low |
| supply_current | at most 50 | - | 50.00 | 48.25 | fs_hot_high |
| input_offset | at most 15 | - | 12.50 | 12.17 | fs_cold_low |
| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | 127 mV | sf_cold_low |

Margins spent, in the requirement's order: supply_current (0.1 to 0), phase_margin_deg (5 to 0), input_offset (0.4004 to 0.2002).
Rows given up: none.

Unmet rows: none.

Corners with the least margin kept: fs_cold_low, fs_cold_high.

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 64.18 | 62.18 | 65.23 | 13.28 | 59.55 | 10.95 | 10.95 | 45.43 | 11.28 | 3.73 | 309 | 0.520 |
| tt_cold_low | 62.92 | 60.27 | 64.21 | 14.78 | 60.63 | 10.91 | 10.91 | 44.36 | 11.63 | 3.74 | 197 | 0.394 |
| tt_cold_high | 63.20 | 60.71 | 64.47 | 15.20 | 60.45 | 11.26 | 11.26 | 45.89 | 11.57 | 3.73 | 286 | 0.403 |
| tt_hot_low | 64.46 | 63.07 | 64.91 | 11.49 | 57.20 | 10.42 | 10.42 | 45.37 | 11.44 | 3.69 | 157 | 0.678 |
| tt_hot_high | 65.00 | 63.52 | 65.80 | 11.79 | 56.99 | 10.72 | 10.72 | 46.62 | 11.46 | 3.69 | 299 | 0.688 |
| ss_cold_low | 62.61 | 59.38 | 64.10 | 14.76 | 60.33 | 10.80 | 10.80 | 43.93 | 11.90 | 3.71 | 176 | 0.335 |
| ss_cold_high | 62.93 | 59.94 | 64.37 | 15.22 | 60.10 | 11.18 | 11.18 | 45.52 | 11.83 | 3.70 | 246 | 0.344 |
| ss_hot_low | 64.76 | 63.24 | 65.38 | 11.45 | 56.96 | 10.30 | 10.30 | 44.79 | 11.04 | 3.67 | 131 | 0.624 |
| ss_hot_high | 65.21 | 63.67 | 66.05 | 11.78 | 56.68 | 10.63 | 10.63 | 46.08 | 11.06 | 3.66 | 333 | 0.634 |
| ff_cold_low | 63.08 | 60.74 | 64.23 | 14.74 | 61.02 | 11.01 | 11.01 | 44.79 | 11.36 | 3.77 | 218 | 0.454 |
| ff_cold_high | 63.32 | 61.07 | 64.48 | 15.12 | 60.88 | 11.33 | 11.33 | 46.27 | 11.33 | 3.77 | 289 | 0.463 |
| ff_hot_low | 63.98 | 62.61 | 64.23 | 11.58 | 57.51 | 10.61 | 10.61 | 46.28 | 11.85 | 3.71 | 188 | 0.725 |
| ff_hot_high | 64.66 | 63.16 | 65.45 | 11.84 | 57.36 | 10.87 | 10.87 | 47.52 | 11.87 | 3.71 | 265 | 0.735 |
| sf_cold_low | 60.66 | 54.23 | 62.82 | 14.88 | 60.80 | 10.85 | 10.85 | 44.13 | 11.23 | 3.73 | 127 | 0.225 |
| sf_cold_high | 61.01 | 55.27 | 63.07 | 15.31 | 60.61 | 11.19 | 11.19 | 45.72 | 11.19 | 3.72 | 136 | 0.234 |
| sf_hot_low | 63.88 | 62.26 | 64.73 | 11.62 | 57.06 | 10.38 | 10.38 | 44.98 | 11.76 | 3.69 | 196 | 0.511 |
| sf_hot_high | 64.17 | 62.57 | 65.10 | 11.90 | 56.88 | 10.65 | 10.65 | 46.20 | 11.76 | 3.68 | 255 | 0.520 |
| fs_cold_low | 63.71 | 61.08 | 64.86 | 14.41 | 60.95 | 10.95 | 10.95 | 44.60 | 12.17 | 3.78 | 155 | 0.569 |
| fs_cold_high | 64.04 | 61.54 | 65.24 | 14.82 | 60.74 | 11.31 | 11.31 | 46.10 | 12.11 | 3.78 | 259 | 0.578 |
| fs_hot_low | 63.67 | 62.23 | 63.04 | 11.49 | 57.62 | 9.97 | 9.97 | 46.86 | 11.18 | 3.72 | 136 | 0.825 |
| fs_hot_high | 65.07 | 63.14 | 65.93 | 11.81 | 57.38 | 10.32 | 10.32 | 48.25 | 11.20 | 3.72 | 296 | 0.836 |

## Devices

Finger by finger, as `sizing.toml` gives them.

| Device | Kind | L um | Finger width um | Fingers |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 1 | 2 | 16 |
| M2 | pfet_01v8_lvt | 1 | 2 | 16 |
| M3 | nfet_01v8_lvt | 1.5 | 1 | 8 |
| M4 | nfet_01v8_lvt | 1.5 | 1 | 8 |
| M5 | pfet_01v8_lvt | 2 | 2 | 12 |
| M6 | nfet_01v8_lvt | 0.35 | 1 | 52 |
| M7 | pfet_01v8_lvt | 2 | 2 | 40 |
| M8 | pfet_01v8_lvt | 2 | 2 | 4 |
| M10 | pfet_01v8_lvt | 2 | 2 | 1 |
| M11 | nfet_01v8_lvt | 1 | 1 | 1 |
| CC | cap_mim_m3_1 | 16 by 16 | - | 1 unit |

## Input common-mode window

The input common mode at which every device that must be saturated keeps VDS - VDSAT of 50 mV or more at that level and 0.1 V either side, in 5 mV steps, and the device that fails first beyond each end:

| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |
|---|---|---|---|---|---|
| typical | 0.520 | 0.310 | M2 | 0.755 | M5 |
| tt_cold_low | 0.394 | 0.219 | M2 | 0.499 | M5 |
| tt_cold_high | 0.403 | 0.218 | M2 | 0.803 | M5 |
| tt_hot_low | 0.678 | 0.443 | M1 | 0.738 | M5 |
| tt_hot_high | 0.688 | 0.443 | M1 | 1.043 | M5 |
| ss_cold_low | 0.335 | 0.205 | M6 | 0.415 | M5 |
| ss_cold_high | 0.344 | 0.204 | M6 | 0.724 | M5 |
| ss_hot_low | 0.624 | 0.384 | M2 | 0.659 | M5 |
| ss_hot_high | 0.634 | 0.384 | M2 | 0.964 | M5 |
| ff_cold_low | 0.454 | 0.274 | M2 | 0.579 | M5 |
| ff_cold_high | 0.463 | 0.278 | M2 | 0.883 | M5 |
| ff_hot_low | 0.725 | 0.510 | M1 | 0.820 | M5 |
| ff_hot_high | 0.735 | 0.510 | M1 | 1.125 | M5 |
| sf_cold_low | 0.225 | 0.200 | M6 | 0.370 | M5 |
| sf_cold_high | 0.234 | 0.204 | M6 | 0.674 | M5 |
| sf_hot_low | 0.511 | 0.256 | M1 | 0.611 | M5 |
| sf_hot_high | 0.520 | 0.260 | M1 | 0.915 | M5 |
| fs_cold_low | 0.569 | 0.419 | M2 | 0.629 | M5 |
| fs_cold_high | 0.578 | 0.423 | M2 | 0.933 | M5 |
| fs_hot_low | 0.825 | 0.640 | M2 | 0.865 | M5 |
| fs_hot_high | 0.836 | 0.641 | M2 | 1.171 | M5 |

One level for every corner would have to lie in the common window, which is empty (the highest low end is 0.641 V, the least high end 0.370 V).

## Fingers and the nf form at an extreme corner

At sf_cold_low, the drain current of each current source at the bias point of the sizing, modelled finger by finger as Magic extracts it, and read again as one instance of the total width with nf fingers, which the kit's corner models shift by another vth0:

| Device | Fingers | Finger by finger uA | nf form uA | Difference |
|---|---|---|---|---|
| M5 | 12 | 7.180 | 7.597 | +5.8% |
| M7 | 40 | 25.618 | 27.107 | +5.8% |
| M10 | 1 | 0.624 | 0.624 | +0.0% |

## Offset sigma factors

The random offset is the threshold mismatch of the pair and the mirror, multiplied by a factor measured on the schematic by `ansatz-sizer offset-factor` (`designs/relaxed_ota/offset_factors.toml`), each process at one corner, on the sizing with M1 L 1 um, 16 fingers, M3 L 1.5 um, 8 fingers:

| Process | Corner | Copies | Measured sigma mV | Predicted sigma mV | Factor |
|---|---|---|---|---|---|
| tt | typical | 120 | 3.730 | 3.769 | 0.990 |
| ss | ss_cold_low | 120 | 3.708 | 3.731 | 0.994 |
| ff | ff_cold_low | 120 | 3.768 | 3.827 | 0.985 |
| sf | sf_cold_low | 120 | 3.727 | 3.737 | 0.997 |
| fs | fs_cold_low | 120 | 3.779 | 3.839 | 0.985 |
