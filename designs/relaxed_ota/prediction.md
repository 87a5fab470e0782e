# Relaxed OTA sizing prediction

Written by `ansatz-sizer size` from the gm/ID tables and `requirements/second_integrator.toml` (load 1 pF, clock 4.096 MHz). Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the stricter of the specification's limit and the modulator study's least figure (`designs/relaxed_ota/least_opamp.toml`), with the margin.

| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |
|---|---|---|---|---|---|
| gain | at least 50 | 41.00 | 50.83 | 57.55 | sf_cold_low |
| gain_at_step_low | at least 50 | 41.00 | 50.83 | 52.40 | sf_cold_low |
| gain_at_step_high | at least 50 | 41.00 | 50.83 | 59.45 | fs_hot_low |
| unity_gain_bandwidth | at least 10 | 1.41 | 11.00 | 11.08 | ss_hot_low |
| phase_margin | at least 55 | - | 55.00 | 56.33 | ss_hot_high |
| slew_rise | at least 4 | 0.40 | 4.40 | 8.28 | fs_hot_low |
| slew_fall | at least 4 | 0.40 | 4.40 | 8.28 | fs_hot_low |
| supply_current | at most 50 | - | 50.00 | 48.90 | fs_hot_high |
| input_offset | at most 15 | - | 15.00 | 14.96 | fs_cold_low |
| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | 141 mV | sf_cold_low |

Margins spent, in the requirement's order: supply_current (0.1 to 0), input_offset (0.3 to 0), phase_margin_deg (5 to 0).
Rows given up: none.

Unmet rows: none.

Corners with the least margin kept: ss_hot_low, tt_hot_low.

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 60.96 | 59.20 | 61.91 | 12.90 | 59.20 | 10.69 | 10.69 | 46.03 | 13.73 | 4.53 | 300 | 0.536 |
| tt_cold_low | 59.66 | 57.35 | 60.83 | 14.25 | 60.44 | 10.65 | 10.65 | 44.94 | 14.30 | 4.55 | 208 | 0.409 |
| tt_cold_high | 59.92 | 57.73 | 61.08 | 14.65 | 60.25 | 10.98 | 10.98 | 46.49 | 14.24 | 4.54 | 278 | 0.418 |
| tt_hot_low | 61.20 | 60.01 | 61.52 | 11.13 | 56.87 | 10.19 | 10.19 | 45.96 | 13.86 | 4.45 | 172 | 0.696 |
| tt_hot_high | 61.77 | 60.47 | 62.49 | 11.41 | 56.64 | 10.46 | 10.46 | 47.24 | 13.89 | 4.44 | 307 | 0.706 |
| ss_cold_low | 59.48 | 56.72 | 60.83 | 14.20 | 60.18 | 10.54 | 10.54 | 44.50 | 14.67 | 4.52 | 184 | 0.349 |
| ss_cold_high | 59.75 | 57.15 | 61.09 | 14.64 | 59.94 | 10.90 | 10.90 | 46.11 | 14.59 | 4.51 | 260 | 0.359 |
| ss_hot_low | 61.61 | 60.31 | 62.12 | 11.08 | 56.62 | 10.06 | 10.06 | 45.37 | 13.37 | 4.42 | 142 | 0.643 |
| ss_hot_high | 62.08 | 60.73 | 62.84 | 11.39 | 56.33 | 10.37 | 10.37 | 46.68 | 13.41 | 4.42 | 341 | 0.653 |
| ff_cold_low | 59.71 | 57.66 | 60.76 | 14.25 | 60.79 | 10.74 | 10.74 | 45.37 | 13.95 | 4.59 | 231 | 0.469 |
| ff_cold_high | 59.96 | 58.01 | 61.02 | 14.62 | 60.63 | 11.05 | 11.05 | 46.88 | 13.91 | 4.59 | 279 | 0.478 |
| ff_hot_low | 60.62 | 59.44 | 60.73 | 11.24 | 57.17 | 10.27 | 10.27 | 46.89 | 14.40 | 4.48 | 209 | 0.740 |
| ff_hot_high | 61.34 | 59.97 | 62.06 | 11.48 | 57.01 | 10.54 | 10.54 | 48.16 | 14.41 | 4.47 | 273 | 0.749 |
| sf_cold_low | 57.55 | 52.40 | 59.50 | 14.31 | 60.59 | 10.58 | 10.58 | 44.70 | 13.78 | 4.53 | 141 | 0.239 |
| sf_cold_high | 57.90 | 53.41 | 59.75 | 14.73 | 60.40 | 10.91 | 10.91 | 46.31 | 13.73 | 4.52 | 150 | 0.248 |
| sf_hot_low | 60.70 | 59.29 | 61.46 | 11.23 | 56.69 | 10.13 | 10.13 | 45.56 | 14.24 | 4.43 | 207 | 0.530 |
| sf_hot_high | 61.00 | 59.59 | 61.85 | 11.49 | 56.51 | 10.38 | 10.38 | 46.80 | 14.25 | 4.43 | 263 | 0.539 |
| fs_cold_low | 60.52 | 58.27 | 61.52 | 13.98 | 60.77 | 10.69 | 10.69 | 45.18 | 14.96 | 4.61 | 168 | 0.584 |
| fs_cold_high | 60.83 | 58.66 | 61.90 | 14.37 | 60.53 | 11.03 | 11.03 | 46.71 | 14.91 | 4.61 | 249 | 0.593 |
| fs_hot_low | 60.30 | 59.02 | 59.45 | 11.19 | 57.32 | 8.28 | 8.28 | 47.50 | 13.57 | 4.49 | 161 | 0.836 |
| fs_hot_high | 61.81 | 60.00 | 62.59 | 11.48 | 57.06 | 8.58 | 8.58 | 48.90 | 13.60 | 4.49 | 272 | 0.847 |

## Devices

Finger by finger, as `sizing.toml` gives them.

| Device | Kind | L um | Finger width um | Fingers |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 0.75 | 2 | 16 |
| M2 | pfet_01v8_lvt | 0.75 | 2 | 16 |
| M3 | nfet_01v8_lvt | 1 | 1 | 8 |
| M4 | nfet_01v8_lvt | 1 | 1 | 8 |
| M5 | pfet_01v8_lvt | 2 | 2 | 13 |
| M6 | nfet_01v8_lvt | 0.35 | 1 | 50 |
| M7 | pfet_01v8_lvt | 2 | 2 | 40 |
| M8 | pfet_01v8_lvt | 2 | 2 | 4 |
| M10 | pfet_01v8_lvt | 2 | 2 | 1 |
| M11 | nfet_01v8_lvt | 1 | 1 | 1 |
| CC | cap_mim_m3_1 | 17 by 17 | - | 1 unit |

## Input common-mode window

The input common mode at which every device that must be saturated keeps VDS - VDSAT of 50 mV or more at that level and 0.1 V either side, in 5 mV steps, and the device that fails first beyond each end:

| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |
|---|---|---|---|---|---|
| typical | 0.536 | 0.336 | M2 | 0.786 | M5 |
| tt_cold_low | 0.409 | 0.239 | M2 | 0.524 | M5 |
| tt_cold_high | 0.418 | 0.238 | M2 | 0.833 | M5 |
| tt_hot_low | 0.696 | 0.471 | M1 | 0.776 | M5 |
| tt_hot_high | 0.706 | 0.471 | M1 | 1.081 | M5 |
| ss_cold_low | 0.349 | 0.204 | M6 | 0.439 | M5 |
| ss_cold_high | 0.359 | 0.204 | M6 | 0.749 | M5 |
| ss_hot_low | 0.643 | 0.408 | M2 | 0.693 | M5 |
| ss_hot_high | 0.653 | 0.408 | M2 | 0.998 | M5 |
| ff_cold_low | 0.469 | 0.299 | M2 | 0.609 | M5 |
| ff_cold_high | 0.478 | 0.298 | M2 | 0.918 | M5 |
| ff_hot_low | 0.740 | 0.540 | M1 | 0.855 | M5 |
| ff_hot_high | 0.749 | 0.539 | M1 | 1.164 | M5 |
| sf_cold_low | 0.239 | 0.204 | M6 | 0.394 | M5 |
| sf_cold_high | 0.248 | 0.203 | M6 | 0.703 | M5 |
| sf_hot_low | 0.530 | 0.280 | M1 | 0.645 | M5 |
| sf_hot_high | 0.539 | 0.284 | M1 | 0.954 | M5 |
| fs_cold_low | 0.584 | 0.444 | M2 | 0.659 | M5 |
| fs_cold_high | 0.593 | 0.443 | M2 | 0.968 | M5 |
| fs_hot_low | 0.836 | 0.671 | M2 | 0.901 | M5 |
| fs_hot_high | 0.847 | 0.672 | M2 | 1.212 | M5 |

One level for every corner would have to lie in the common window, which is empty (the highest low end is 0.672 V, the least high end 0.394 V).

## Fingers and the nf form at an extreme corner

At sf_cold_low, the drain current of each current source at the bias point of the sizing, modelled finger by finger as Magic extracts it, and read again as one instance of the total width with nf fingers, which the kit's corner models shift by another vth0:

| Device | Fingers | Finger by finger uA | nf form uA | Difference |
|---|---|---|---|---|
| M5 | 13 | 7.788 | 8.244 | +5.8% |
| M7 | 40 | 25.589 | 27.077 | +5.8% |
| M10 | 1 | 0.624 | 0.624 | +0.0% |

## Offset sigma factors

The random offset is the threshold mismatch of the pair and the mirror, multiplied by a factor measured on the schematic by `ansatz-sizer offset-factor` (`designs/relaxed_ota/offset_factors.toml`), each process at one corner, on the sizing with M1 L 0.75 um, 16 fingers, M3 L 1 um, 8 fingers:

| Process | Corner | Copies | Measured sigma mV | Predicted sigma mV | Factor |
|---|---|---|---|---|---|
| tt | typical | 120 | 4.532 | 4.600 | 0.985 |
| ss | ss_cold_low | 120 | 4.517 | 4.564 | 0.990 |
| ff | ff_cold_low | 120 | 4.588 | 4.676 | 0.981 |
| sf | sf_cold_low | 120 | 4.529 | 4.572 | 0.991 |
| fs | fs_cold_low | 120 | 4.610 | 4.691 | 0.983 |
