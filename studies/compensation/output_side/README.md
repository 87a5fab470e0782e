# Nulling device on the output side of the Miller capacitor

After the review of the first nulling branch (`../review/README.md`), the plan kept one candidate: an
nfet_01v8_lvt in triode between the capacitor's bottom plate and vout, so that its source follows
vout instead of VGS6. Its gate is tied to vdd, the highest voltage inside the rails. It is built
only if Rz gm6 stays inside the window 1.2 to 1 + CL/Cc at the 21 locked corners, at three output
levels and at both MIM corners. This study works that window on the schematic of the committed
sizing before anything is built. It finds that no width fits, so the plain capacitor stays.

## Method

`window_vdd.sp` is the unity-feedback testbench of the committed netlist
(`../review/cases/integrator_ota.plain_miller.spice`, the sizing of 11830c6, which is still the
committed sizing) with the input held at vcm - 0.1 V, vcm and vcm + 0.1 V. Five probe fingers of
1 um, at L = 0.15, 0.35, 0.5, 1 and 2 um, have drain and source on vout, gate on vdd and body on
vss. They carry no current, so they sit exactly where the nulling device would sit at DC
(VDS = 0, source at vout), and their gds is the channel conductance of one finger. gm6 is 81 times
the gm of one M6 finger. Rz gm6 for N fingers is gm6 / (N gds), so N moves every point by the same
factor, and the spread of Rz gm6 over the corners and levels decides alone whether a width fits.

The window's upper end 1 + CL/Cc is taken with CL = 2 pF + 95 fF (the load and the vout wiring
allowance) and Cc = 658.8 fF scaled by the kit's MIM corners (914.0/812.0 high, 715.9/812.0 low,
the ratios that `tests/test_size.py` checks). The device's own gate and junction capacitance would
narrow the window further, so it is not needed to reach the verdict.

Run from the project's root:

    python3 studies/compensation/review/cases/run_case.py studies/compensation/output_side/window_vdd.sp \
        studies/compensation/review/cases/integrator_ota.plain_miller.spice --out build/study/output_side -j 6 \
        --corners "$(ls studies/compensation/review/cases/headers | sed 's/\.sp$//' | paste -sd,)"
    python3 studies/compensation/output_side/window.py build/study/output_side/values.csv

The corner list is every header in `../review/cases/headers/`, the 21 locked corners and the two
MIM crossings of `signoff/integrator_ota.toml`. The run took 8 s on 6 cores.

## Window

| Corner | vout V (low / mid / high) | VGS - VT mV (low / mid / high) | Rz gm6, one finger of 1 um x 0.5 um (low / mid / high) |
|---|---|---|---|
| ff_cold_high | 0.394 / 0.494 / 0.594 | 627 / 513 / 400 | 4.6 / 5.5 / 6.9 |
| ff_cold_low | 0.386 / 0.486 / 0.586 | 337 / 223 / 110 | 8.3 / 12.5 / 25.2 |
| ff_hot_high | 0.664 / 0.764 / 0.864 | 456 / 342 / 228 | 10.7 / 14.3 / 22.2 |
| ff_hot_low | 0.655 / 0.755 / 0.855 | 167 / 52 / -61 | 31.9 / 87.7 / 456.2 |
| fs_cold_high | 0.508 / 0.608 / 0.708 | 428 / 315 / 202 | 7.0 / 9.4 / 14.6 |
| fs_cold_low | 0.500 / 0.600 / 0.700 | 138 / 25 / -88 | 21.5 / 70.1 / 724.0 |
| fs_hot_high | 0.756 / 0.856 / 0.956 | 282 / 168 / 55 | 19.2 / 33.7 / 89.6 |
| fs_hot_low | 0.744 / 0.844 / 0.945 | -5 / -119 / -233 | 200.1 / 1421.9 / 15362.4 |
| fs_hot_low_cap_high | 0.744 / 0.844 / 0.945 | -5 / -119 / -233 | 200.1 / 1421.9 / 15362.4 |
| sf_cold_high | 0.163 / 0.263 / 0.363 | 908 / 792 / 677 | 3.5 / 3.9 / 4.5 |
| sf_cold_low | 0.155 / 0.254 / 0.354 | 619 / 502 / 387 | 4.8 / 5.8 / 7.5 |
| sf_hot_high | 0.459 / 0.559 / 0.659 | 706 / 590 / 476 | 7.2 / 8.5 / 10.5 |
| sf_hot_low | 0.450 / 0.550 / 0.650 | 416 / 301 / 186 | 12.1 / 17.1 / 29.1 |
| ss_cold_high | 0.273 / 0.373 / 0.473 | 712 / 597 / 483 | 4.7 / 5.4 / 6.6 |
| ss_cold_low | 0.264 / 0.363 / 0.463 | 422 / 307 / 193 | 7.4 / 10.1 / 16.1 |
| ss_hot_high | 0.571 / 0.671 / 0.771 | 507 / 392 / 278 | 10.7 / 13.8 / 19.8 |
| ss_hot_high_cap_low | 0.571 / 0.671 / 0.771 | 507 / 392 / 278 | 10.7 / 13.8 / 19.8 |
| ss_hot_low | 0.561 / 0.661 / 0.761 | 218 / 103 / -11 | 26.0 / 56.8 / 218.9 |
| tt_cold_high | 0.334 / 0.433 / 0.533 | 669 / 555 / 441 | 4.6 / 5.4 / 6.7 |
| tt_cold_low | 0.325 / 0.425 / 0.525 | 379 / 265 / 151 | 7.8 / 11.1 / 19.4 |
| tt_hot_high | 0.624 / 0.724 / 0.824 | 474 / 359 / 245 | 10.8 / 14.3 / 21.4 |
| tt_hot_low | 0.615 / 0.715 / 0.815 | 185 / 70 / -44 | 29.7 / 74.9 / 351.5 |
| typical | 0.453 / 0.553 / 0.653 | 439 / 325 / 211 | 8.7 / 11.7 / 18.2 |

The window is 1.2 to 3.83 with the MIM high (3.19 to 1) and 1.2 to 4.61 with the MIM low (3.84 to 1).

| L um | Least Rz gm6, one finger | Where | Largest | Where | Spread | Over the MIM-high window |
|---|---|---|---|---|---|---|
| 0.15 | 1.20 | sf_cold_high low | 20419 | fs_hot_low_cap_high high | 17017 | 5339 times |
| 0.35 | 2.55 | sf_cold_high low | 18861 | fs_hot_low_cap_high high | 7410 | 2325 times |
| 0.5 | 3.51 | sf_cold_high low | 15362 | fs_hot_low_cap_high high | 4375 | 1372 times |
| 1 | 6.76 | sf_cold_high low | 17672 | fs_hot_low_cap_high high | 2613 | 820 times |
| 2 | 13.36 | sf_cold_high low | 23203 | fs_hot_low_cap_high high | 1737 | 545 times |

## What binds

The plan expected vout between 0.25 V and 0.45 V at the 1.35 V corners. That holds only cold. The
reference is referred to vss and follows the input pair's window upward with temperature, so at
125 C vcm is 0.55 V to 0.86 V and the top output level is 0.65 V to 0.96 V. At fs, 125 C, 1.35 V
the device's gate-source voltage is VDD - vout = 0.41 V at vcm + 0.1 V, 0.23 V under its threshold
of 0.64 V, and it is below threshold at vcm as well. At 1.35 V and 125 C it is below threshold at
vcm + 0.1 V in four processes of five. No gate voltage inside the rails reaches strong inversion
there, so this is not a matter of the gate bias.

Where the device does conduct, its overdrive VDD - vout - VT still moves by 0.1 V with every step of
the output and by 0.3 V with the supply. Even the five 1.65 V cold corners alone spread Rz gm6 over
3.5 to 14.6 at L = 0.5 um, 4.2 to 1, wider than the window. A longer channel compresses the spread
only slowly (1737 to 1 at L = 2 um).

## Result

No width or length of the output-side device fits the window, before its own capacitance is
counted. Together with the review of the first branch (the device on x starves at the 1.35 V cold
corners with its gate on a replica bias, and with its gate on vdd), no nulling device in the Miller
branch built from the two kinds of transistor the specification names keeps Rz gm6 inside the
window at every corner. The block therefore keeps the plain Miller capacitor, and the input offset
is bought with current and with the mirror's length (`../plain_miller/README.md`, attempt 5).
