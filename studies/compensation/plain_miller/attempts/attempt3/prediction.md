# Integrator OTA sizing prediction

Written by `ansatz-sizer size` from the gm/ID tables. Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the stricter of the specification's limit and the modulator study's least figure (`designs/integrator_ota/least_opamp.toml`), with the margin.

| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |
|---|---|---|---|---|---|
| gain | at least 60 | 41.00 | 60.83 | 62.59 | sf_cold_low |
| gain_at_step_low | at least 60 | 41.00 | 60.83 | 51.59 | sf_cold_low |
| gain_at_step_high | at least 60 | 41.00 | 60.83 | 64.80 | fs_hot_low |
| unity_gain_bandwidth | at least 20 | 14.19 | 22.00 | 22.14 | fs_hot_low |
| phase_margin | at least 55 | - | 55.00 | 55.11 | ss_hot_high |
| slew_rise | at least 8 | 1.89 | 8.80 | 21.84 | ss_hot_low |
| slew_fall | at least 8 | 1.89 | 8.80 | 21.84 | ss_hot_low |
| supply_current | at most 150 | - | 150.00 | 142.61 | fs_hot_high |
| input_offset | at most 8 | - | 6.15 | 17.51 | fs_cold_low |
| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | 91 mV | ss_hot_low |

Margins spent, in the requirement's order: supply_current (0.1 to 0), phase_margin_deg (5 to 0).
Rows given up: gain_at_step_low, gain_at_step_high, input_offset.

Unmet rows: gain_at_step_low, gain_at_step_high, input_offset.

Corners with the least margin kept: sf_cold_low, sf_cold_high.

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 66.54 | 63.92 | 67.81 | 25.93 | 57.70 | 23.47 | 23.47 | 135.58 | 16.86 | 5.59 | 280 | 0.515 |
| tt_cold_low | 65.56 | 62.13 | 67.09 | 29.15 | 58.42 | 23.57 | 23.57 | 133.50 | 16.81 | 5.55 | 164 | 0.392 |
| tt_cold_high | 65.87 | 62.66 | 67.39 | 30.00 | 58.17 | 24.38 | 24.38 | 137.15 | 16.79 | 5.55 | 264 | 0.400 |
| tt_hot_low | 66.56 | 64.61 | 67.13 | 22.44 | 55.97 | 22.10 | 22.10 | 135.02 | 16.19 | 5.39 | 117 | 0.671 |
| tt_hot_high | 67.25 | 65.19 | 68.27 | 23.07 | 55.65 | 22.82 | 22.82 | 138.11 | 16.21 | 5.40 | 305 | 0.679 |
| ss_cold_low | 64.91 | 60.57 | 66.73 | 29.21 | 58.01 | 23.33 | 23.33 | 132.80 | 16.45 | 5.41 | 144 | 0.331 |
| ss_cold_high | 65.25 | 61.22 | 67.02 | 30.17 | 57.69 | 24.24 | 24.24 | 136.62 | 16.41 | 5.41 | 217 | 0.340 |
| ss_hot_low | 66.73 | 64.67 | 67.51 | 22.38 | 55.53 | 21.84 | 21.84 | 133.71 | 15.89 | 5.27 | 91 | 0.617 |
| ss_hot_high | 67.27 | 65.18 | 68.34 | 23.11 | 55.11 | 22.68 | 22.68 | 136.90 | 15.85 | 5.28 | 313 | 0.626 |
| ff_cold_low | 65.95 | 62.95 | 67.31 | 28.92 | 58.95 | 23.74 | 23.74 | 134.19 | 17.25 | 5.71 | 183 | 0.453 |
| ff_cold_high | 66.25 | 63.37 | 67.62 | 29.68 | 58.74 | 24.50 | 24.50 | 137.70 | 17.23 | 5.71 | 265 | 0.461 |
| ff_hot_low | 66.06 | 63.99 | 66.47 | 22.56 | 56.46 | 22.49 | 22.49 | 137.37 | 16.60 | 5.52 | 154 | 0.710 |
| ff_hot_high | 66.94 | 64.66 | 68.03 | 23.10 | 56.23 | 23.10 | 23.10 | 140.40 | 16.64 | 5.52 | 283 | 0.719 |
| sf_cold_low | 62.59 | 51.59 | 65.60 | 29.51 | 58.56 | 23.48 | 23.48 | 133.48 | 16.39 | 5.38 | 99 | 0.222 |
| sf_cold_high | 63.00 | 53.14 | 65.85 | 30.39 | 58.29 | 24.28 | 24.28 | 137.30 | 16.37 | 5.38 | 107 | 0.230 |
| sf_hot_low | 66.16 | 63.95 | 67.22 | 22.92 | 55.53 | 22.13 | 22.13 | 134.26 | 15.79 | 5.24 | 155 | 0.505 |
| sf_hot_high | 66.53 | 64.34 | 67.68 | 23.51 | 55.28 | 22.79 | 22.79 | 137.22 | 15.76 | 5.24 | 309 | 0.513 |
| fs_cold_low | 66.25 | 63.08 | 67.57 | 27.99 | 59.06 | 23.50 | 23.50 | 133.57 | 17.51 | 5.80 | 119 | 0.568 |
| fs_cold_high | 66.64 | 63.60 | 68.04 | 28.85 | 58.74 | 24.41 | 24.41 | 137.16 | 17.50 | 5.81 | 242 | 0.576 |
| fs_hot_low | 64.99 | 62.41 | 64.80 | 22.14 | 56.71 | 22.57 | 22.57 | 139.24 | 16.87 | 5.61 | 111 | 0.800 |
| fs_hot_high | 66.67 | 63.59 | 68.01 | 22.78 | 56.37 | 23.27 | 23.27 | 142.61 | 16.93 | 5.62 | 235 | 0.810 |

## Input common-mode window

The input common mode at which every device that must be saturated keeps VDS - VDSAT of 50 mV or more at that level and 0.1 V either side, in 5 mV steps, and the device that fails first beyond each end:

| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |
|---|---|---|---|---|---|
| typical | 0.515 | 0.335 | M2 | 0.710 | M5 |
| tt_cold_low | 0.392 | 0.237 | M2 | 0.462 | M5 |
| tt_cold_high | 0.400 | 0.240 | M2 | 0.765 | M5 |
| tt_hot_low | 0.671 | 0.476 | M2 | 0.691 | M5 |
| tt_hot_high | 0.679 | 0.474 | M2 | 0.994 | M5 |
| ss_cold_low | 0.331 | 0.226 | M6 | 0.381 | M5 |
| ss_cold_high | 0.340 | 0.230 | M6 | 0.685 | M5 |
| ss_hot_low | 0.617 | 0.412 | M2 | 0.612 | M5 |
| ss_hot_high | 0.626 | 0.416 | M2 | 0.916 | M5 |
| ff_cold_low | 0.453 | 0.298 | M2 | 0.543 | M5 |
| ff_cold_high | 0.461 | 0.296 | M2 | 0.846 | M5 |
| ff_hot_low | 0.710 | 0.535 | M2 | 0.770 | M5 |
| ff_hot_high | 0.719 | 0.534 | M2 | 1.074 | M5 |
| sf_cold_low | 0.222 | 0.227 | M6 | 0.332 | M5 |
| sf_cold_high | 0.230 | 0.225 | M6 | 0.640 | M5 |
| sf_hot_low | 0.505 | 0.285 | M2 | 0.565 | M5 |
| sf_hot_high | 0.513 | 0.283 | M2 | 0.868 | M5 |
| fs_cold_low | 0.568 | 0.433 | M2 | 0.593 | M5 |
| fs_cold_high | 0.576 | 0.436 | M2 | 0.896 | M5 |
| fs_hot_low | 0.800 | 0.675 | M2 | 0.815 | M5 |
| fs_hot_high | 0.810 | 0.675 | M2 | 1.120 | M5 |

One level for every corner would have to lie in the common window, which is empty (the highest low end is 0.675 V, the least high end 0.332 V).

## Fingers and the nf form at an extreme corner

At sf_cold_low, the drain current of each current source at the bias point of the sizing, modelled finger by finger as Magic extracts it, and read again as one instance of the total width with nf fingers, which the kit's corner models shift by another vth0:

| Device | Fingers | Finger by finger uA | nf form uA | Difference |
|---|---|---|---|---|
| M5 | 33 | 19.643 | 20.810 | +5.9% |
| M7 | 160 | 102.501 | 108.456 | +5.8% |
| M10 | 1 | 0.624 | 0.624 | +0.0% |
