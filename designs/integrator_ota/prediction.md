# Integrator OTA sizing prediction

Written by `ansatz-sizer size` from the gm/ID tables. Each figure is the sizer's prediction at the corner named, before layout. The sizing goal is the stricter of the specification's limit and the modulator study's least figure (`designs/integrator_ota/least_opamp.toml`), with the margin.

| Row | Limit | Modulator least | Sizing goal | Predicted worst | Corner |
|---|---|---|---|---|---|
| gain | at least 60 | 41.00 | 60.83 | 62.12 | fs_hot_low |
| gain_at_step_low | at least 60 | 41.00 | 60.83 | 59.04 | fs_hot_low |
| gain_at_step_high | at least 60 | 41.00 | 60.83 | 62.04 | fs_hot_low |
| unity_gain_bandwidth | at least 20 | 14.19 | 22.00 | 22.41 | ss_hot_low |
| phase_margin | at least 55 | - | 60.00 | 60.65 | ss_hot_low |
| slew_rise | at least 8 | 1.89 | 8.80 | 14.51 | fs_hot_high |
| slew_fall | at least 8 | 1.89 | 8.80 | 14.51 | fs_hot_high |
| supply_current | at most 150 | - | 135.00 | 132.59 | fs_hot_high |
| input_offset | at most 8 | - | 6.15 | 15.20 | ff_cold_high |
| headroom (VDS - VDSAT - margin) | at least 0 V | 0 | 22 mV | ss_cold_low |

Unmet rows: gain_at_step_low, input_offset.

Corners with the least margin kept: ff_cold_high, fs_cold_high.

## Every corner

| Corner | Gain dB | Gain low dB | Gain high dB | UGBW MHz | PM deg | SR rise | SR fall | IDD uA | Offset mV | Sigma mV | Headroom mV | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 65.54 | 64.85 | 65.87 | 25.49 | 63.02 | 20.55 | 20.55 | 128.05 | 14.50 | 4.83 | 73 | 0.724 |
| tt_cold_low | 63.87 | 62.38 | 64.62 | 28.15 | 64.23 | 20.52 | 20.52 | 127.10 | 14.81 | 4.88 | 32 | 0.506 |
| tt_cold_high | 65.88 | 65.46 | 66.14 | 27.99 | 64.51 | 20.62 | 20.62 | 127.60 | 14.90 | 4.96 | 52 | 0.793 |
| tt_hot_low | 63.75 | 61.86 | 64.18 | 22.41 | 61.02 | 20.09 | 20.09 | 129.26 | 14.00 | 4.66 | 93 | 0.694 |
| tt_hot_high | 66.05 | 65.90 | 65.74 | 22.41 | 61.17 | 20.10 | 20.10 | 129.62 | 14.22 | 4.70 | 112 | 0.982 |
| ss_cold_low | 63.41 | 61.52 | 64.35 | 28.23 | 63.92 | 20.47 | 20.47 | 127.52 | 14.59 | 4.79 | 22 | 0.434 |
| ss_cold_high | 65.72 | 65.23 | 66.05 | 28.11 | 64.18 | 20.58 | 20.58 | 128.03 | 14.66 | 4.86 | 43 | 0.721 |
| ss_hot_low | 63.73 | 61.45 | 64.58 | 22.41 | 60.65 | 20.00 | 20.00 | 129.01 | 13.74 | 4.58 | 83 | 0.623 |
| ss_hot_high | 66.27 | 65.94 | 66.27 | 22.44 | 60.78 | 20.02 | 20.02 | 129.36 | 13.93 | 4.61 | 103 | 0.911 |
| ff_cold_low | 64.16 | 62.91 | 64.75 | 28.03 | 64.58 | 20.58 | 20.58 | 126.80 | 15.07 | 4.99 | 42 | 0.576 |
| ff_cold_high | 65.97 | 65.62 | 66.16 | 27.86 | 64.87 | 20.68 | 20.68 | 127.30 | 15.20 | 5.06 | 63 | 0.862 |
| ff_hot_low | 63.43 | 61.94 | 63.23 | 22.50 | 61.40 | 19.49 | 19.49 | 130.36 | 14.30 | 4.74 | 104 | 0.762 |
| ff_hot_high | 65.62 | 65.72 | 64.78 | 22.49 | 61.54 | 19.06 | 19.06 | 130.73 | 14.51 | 4.78 | 124 | 1.049 |
| sf_cold_low | 63.13 | 61.31 | 64.07 | 28.25 | 64.44 | 20.44 | 20.44 | 127.98 | 14.76 | 4.83 | 23 | 0.388 |
| sf_cold_high | 65.45 | 64.93 | 65.82 | 28.20 | 64.63 | 20.56 | 20.56 | 128.51 | 14.79 | 4.89 | 43 | 0.675 |
| sf_hot_low | 63.92 | 62.37 | 64.60 | 22.54 | 61.01 | 19.97 | 19.97 | 129.18 | 13.83 | 4.59 | 83 | 0.579 |
| sf_hot_high | 66.02 | 65.69 | 66.11 | 22.52 | 61.21 | 19.99 | 19.99 | 129.54 | 13.98 | 4.64 | 103 | 0.867 |
| fs_cold_low | 64.00 | 62.01 | 64.79 | 27.85 | 64.20 | 20.64 | 20.64 | 126.56 | 14.99 | 4.97 | 44 | 0.621 |
| fs_cold_high | 66.18 | 65.83 | 66.31 | 27.71 | 64.47 | 20.71 | 20.71 | 127.04 | 15.19 | 5.05 | 65 | 0.907 |
| fs_hot_low | 62.12 | 59.04 | 62.04 | 22.49 | 61.25 | 15.56 | 15.56 | 132.21 | 14.38 | 4.74 | 87 | 0.802 |
| fs_hot_high | 65.44 | 65.66 | 64.08 | 22.65 | 61.18 | 14.51 | 14.51 | 132.59 | 14.50 | 4.77 | 128 | 1.089 |

## Input common-mode window

The input common mode at which every device that must be saturated keeps VDS - VDSAT of 50 mV or more at that level and 0.1 V either side, in 5 mV steps, and the device that fails first beyond each end:

| Corner | vcm V | Lowest V | Fails below | Highest V | Fails above |
|---|---|---|---|---|---|
| typical | 0.724 | 0.379 | M2 | 0.799 | M5 |
| tt_cold_low | 0.506 | 0.276 | M2 | 0.536 | M5 |
| tt_cold_high | 0.793 | 0.278 | M2 | 0.848 | M5 |
| tt_hot_low | 0.694 | 0.524 | M2 | 0.789 | M5 |
| tt_hot_high | 0.982 | 0.527 | M2 | 1.097 | M5 |
| ss_cold_low | 0.434 | 0.229 | M6 | 0.454 | M5 |
| ss_cold_high | 0.721 | 0.226 | M6 | 0.766 | M5 |
| ss_hot_low | 0.623 | 0.463 | M2 | 0.708 | M5 |
| ss_hot_high | 0.911 | 0.461 | M2 | 1.016 | M5 |
| ff_cold_low | 0.576 | 0.341 | M2 | 0.621 | M5 |
| ff_cold_high | 0.862 | 0.337 | M2 | 0.927 | M5 |
| ff_hot_low | 0.762 | 0.587 | M2 | 0.872 | M5 |
| ff_hot_high | 1.049 | 0.589 | M2 | 1.179 | M5 |
| sf_cold_low | 0.388 | 0.223 | M6 | 0.413 | M5 |
| sf_cold_high | 0.675 | 0.225 | M6 | 0.720 | M5 |
| sf_hot_low | 0.579 | 0.344 | M2 | 0.664 | M5 |
| sf_hot_high | 0.867 | 0.347 | M2 | 0.972 | M5 |
| fs_cold_low | 0.621 | 0.461 | M2 | 0.666 | M5 |
| fs_cold_high | 0.907 | 0.462 | M2 | 0.972 | M5 |
| fs_hot_low | 0.802 | 0.712 | M1 | 0.912 | M5 |
| fs_hot_high | 1.089 | 0.714 | M1 | 1.224 | M5 |

One level for every corner would have to lie in the common window, which is empty (the highest low end is 0.714 V, the least high end 0.413 V).

## Finger count at an extreme corner

At sf_cold_low, the drain current of each current source at the bias point of the blended tables, read again from the single-finger table:

| Device | Fingers | Blended table uA | Single-finger table uA | Difference |
|---|---|---|---|---|
| M5 | 31 | 18.311 | 17.270 | -5.7% |
| M7 | 160 | 102.314 | 96.575 | -5.6% |
| M10 | 4 | 2.489 | 2.375 | -4.6% |
