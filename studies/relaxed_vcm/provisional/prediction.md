# Integrator OTA sizing prediction

Written by `ansatz-sizer size` from the gm/ID tables and `requirements/second_integrator.toml` (load 1 pF, clock 4.096 MHz). Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the stricter of the specification's limit and the modulator study's least figure (`designs/relaxed_ota/least_opamp.toml`), with the margin.

| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |
|---|---|---|---|---|---|
| gain | at least 50 | 41.00 | 50.83 | 57.65 | sf_cold_low |
| gain_at_step_low | at least 50 | 41.00 | 50.83 | 52.66 | sf_cold_low |
| gain_at_step_high | at least 50 | 41.00 | 50.83 | 59.43 | fs_hot_low |
| unity_gain_bandwidth | at least 10 | 1.41 | 11.00 | 11.03 | ss_hot_low |
| phase_margin | at least 55 | - | 55.00 | 56.49 | ss_hot_high |
| slew_rise | at least 4 | 0.40 | 4.40 | 9.15 | fs_hot_low |
| slew_fall | at least 4 | 0.40 | 4.40 | 9.15 | fs_hot_low |
| supply_current | at most 50 | - | 50.00 | 48.23 | fs_hot_high |
| input_offset | at most 15 | - | 15.00 | 16.55 | fs_cold_low |
| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | 128 mV | ss_hot_low |

Margins spent, in the requirement's order: supply_current (0.1 to 0), input_offset (0.3 to 0), phase_margin_deg (5 to 0).
Rows given up: gain_at_step_low, gain_at_step_high, input_offset.

Unmet rows: input_offset.

Corners with the least margin kept: fs_cold_low, fs_cold_high.

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 60.98 | 59.35 | 61.88 | 12.82 | 59.37 | 10.92 | 10.92 | 45.40 | 15.28 | 5.05 | 312 | 0.536 |
| tt_cold_low | 59.75 | 57.59 | 60.85 | 14.23 | 60.42 | 10.90 | 10.90 | 44.32 | 15.79 | 5.05 | 197 | 0.409 |
| tt_cold_high | 59.99 | 57.92 | 61.10 | 14.64 | 60.22 | 11.25 | 11.25 | 45.86 | 15.73 | 5.05 | 289 | 0.418 |
| tt_hot_low | 61.22 | 60.14 | 61.49 | 11.07 | 57.07 | 10.38 | 10.38 | 45.32 | 15.42 | 4.96 | 157 | 0.696 |
| tt_hot_high | 61.78 | 60.56 | 62.45 | 11.35 | 56.85 | 10.68 | 10.68 | 46.59 | 15.44 | 4.95 | 304 | 0.706 |
| ss_cold_low | 59.58 | 56.99 | 60.87 | 14.21 | 60.11 | 10.79 | 10.79 | 43.88 | 16.08 | 5.00 | 173 | 0.349 |
| ss_cold_high | 59.85 | 57.40 | 61.13 | 14.65 | 59.88 | 11.17 | 11.17 | 45.48 | 16.01 | 4.99 | 261 | 0.359 |
| ss_hot_low | 61.63 | 60.45 | 62.09 | 11.03 | 56.78 | 10.26 | 10.26 | 44.73 | 14.84 | 4.91 | 128 | 0.643 |
| ss_hot_high | 62.08 | 60.83 | 62.81 | 11.34 | 56.49 | 10.59 | 10.59 | 46.04 | 14.89 | 4.91 | 339 | 0.653 |
| ff_cold_low | 59.78 | 57.87 | 60.77 | 14.21 | 60.81 | 11.00 | 11.00 | 44.75 | 15.51 | 5.11 | 219 | 0.469 |
| ff_cold_high | 60.01 | 58.16 | 61.02 | 14.57 | 60.66 | 11.32 | 11.32 | 46.24 | 15.47 | 5.11 | 289 | 0.478 |
| ff_hot_low | 60.62 | 59.56 | 60.69 | 11.16 | 57.42 | 10.58 | 10.58 | 46.24 | 16.01 | 5.00 | 194 | 0.740 |
| ff_hot_high | 61.34 | 60.09 | 62.01 | 11.41 | 57.26 | 10.83 | 10.83 | 47.50 | 16.04 | 5.01 | 270 | 0.749 |
| sf_cold_low | 57.65 | 52.66 | 59.54 | 14.33 | 60.51 | 10.84 | 10.84 | 44.09 | 15.19 | 5.00 | 142 | 0.239 |
| sf_cold_high | 57.99 | 53.65 | 59.78 | 14.75 | 60.32 | 11.18 | 11.18 | 45.69 | 15.14 | 5.00 | 151 | 0.248 |
| sf_hot_low | 60.70 | 59.37 | 61.42 | 11.19 | 56.82 | 10.34 | 10.34 | 44.93 | 15.67 | 4.91 | 193 | 0.530 |
| sf_hot_high | 61.00 | 59.67 | 61.82 | 11.46 | 56.63 | 10.61 | 10.61 | 46.16 | 15.70 | 4.90 | 260 | 0.539 |
| fs_cold_low | 60.57 | 58.46 | 61.52 | 13.89 | 60.86 | 10.93 | 10.93 | 44.56 | 16.55 | 5.14 | 157 | 0.584 |
| fs_cold_high | 60.88 | 58.86 | 61.90 | 14.30 | 60.62 | 11.30 | 11.30 | 46.07 | 16.49 | 5.14 | 259 | 0.593 |
| fs_hot_low | 60.35 | 59.26 | 59.43 | 11.08 | 57.64 | 9.15 | 9.15 | 46.83 | 15.19 | 5.02 | 145 | 0.836 |
| fs_hot_high | 61.84 | 60.21 | 62.55 | 11.38 | 57.38 | 9.49 | 9.49 | 48.23 | 15.22 | 5.03 | 284 | 0.847 |

## Devices

Finger by finger, as `sizing.toml` gives them.

| Device | Kind | L um | Finger width um | Fingers |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 0.75 | 2 | 12 |
| M2 | pfet_01v8_lvt | 0.75 | 2 | 12 |
| M3 | nfet_01v8_lvt | 1 | 1 | 8 |
| M4 | nfet_01v8_lvt | 1 | 1 | 8 |
| M5 | pfet_01v8_lvt | 2 | 2 | 12 |
| M6 | nfet_01v8_lvt | 0.35 | 1 | 55 |
| M7 | pfet_01v8_lvt | 2 | 2 | 40 |
| M8 | pfet_01v8_lvt | 2 | 2 | 4 |
| M10 | pfet_01v8_lvt | 2 | 2 | 1 |
| M11 | nfet_01v8_lvt | 1 | 1 | 1 |
| CC | cap_mim_m3_1 | 16 by 16 | - | 1 unit |

## Input common-mode window

The input common mode at which every device that must be saturated keeps VDS - VDSAT of 50 mV or more at that level and 0.1 V either side, in 5 mV steps, and the device that fails first beyond each end:

| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |
|---|---|---|---|---|---|
| typical | 0.536 | 0.326 | M2 | 0.771 | M5 |
| tt_cold_low | 0.409 | 0.229 | M2 | 0.514 | M5 |
| tt_cold_high | 0.418 | 0.228 | M2 | 0.823 | M5 |
| tt_hot_low | 0.696 | 0.461 | M1 | 0.761 | M5 |
| tt_hot_high | 0.706 | 0.461 | M1 | 1.066 | M5 |
| ss_cold_low | 0.349 | 0.199 | M6 | 0.429 | M5 |
| ss_cold_high | 0.359 | 0.204 | M6 | 0.739 | M5 |
| ss_hot_low | 0.643 | 0.393 | M2 | 0.678 | M5 |
| ss_hot_high | 0.653 | 0.393 | M2 | 0.983 | M5 |
| ff_cold_low | 0.469 | 0.289 | M2 | 0.599 | M5 |
| ff_cold_high | 0.478 | 0.288 | M2 | 0.908 | M5 |
| ff_hot_low | 0.740 | 0.530 | M1 | 0.840 | M5 |
| ff_hot_high | 0.749 | 0.529 | M1 | 1.149 | M5 |
| sf_cold_low | 0.239 | 0.199 | M6 | 0.384 | M5 |
| sf_cold_high | 0.248 | 0.203 | M6 | 0.693 | M5 |
| sf_hot_low | 0.530 | 0.270 | M1 | 0.630 | M5 |
| sf_hot_high | 0.539 | 0.269 | M1 | 0.939 | M5 |
| fs_cold_low | 0.584 | 0.434 | M2 | 0.649 | M5 |
| fs_cold_high | 0.593 | 0.433 | M2 | 0.953 | M5 |
| fs_hot_low | 0.836 | 0.661 | M2 | 0.886 | M5 |
| fs_hot_high | 0.847 | 0.657 | M2 | 1.192 | M5 |

One level for every corner would have to lie in the common window, which is empty (the highest low end is 0.661 V, the least high end 0.384 V).

## Fingers and the nf form at an extreme corner

At sf_cold_low, the drain current of each current source at the bias point of the sizing, modelled finger by finger as Magic extracts it, and read again as one instance of the total width with nf fingers, which the kit's corner models shift by another vth0:

| Device | Fingers | Finger by finger uA | nf form uA | Difference |
|---|---|---|---|---|
| M5 | 12 | 7.178 | 7.595 | +5.8% |
| M7 | 40 | 25.589 | 27.077 | +5.8% |
| M10 | 1 | 0.624 | 0.624 | +0.0% |

## Offset sigma factors

provisional factors of 1
