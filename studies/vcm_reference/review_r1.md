# Review of the vcm reference R1

This report is kept as the reviewer wrote it. The decks and run folders it names are now written below `build/studies/vcm_reference/`, and `integrator_ota_r1.spice` is the netlist `PROPOSAL` of `common.py`.

R1 was run on the schematic netlist `integrator_ota_r1.spice`, which matches `prototype_generator.netlist(tail_nf=16, pair_nf=16, mirror_nf=4, cf_side=30, cpin_side=25)`. Every run went through the project runner with seed 1 (mismatch runs seeds 1 to 20), one thread and at most two ngspice processes at a time. Decks are in `decks/`, run folders and logs in `runs/`, and the scripts that wrote them sit beside this file. There is no layout of R1, so nothing here is post-extraction.

## Faults

| # | Failing case | Severity | Suggested fix |
|---|---|---|---|
| 1 | `vcm_load` bench, every corner. The error is 3638 uV (ff_cold_high) to 7908 uV (ss_hot_low) against the 10 uV row. The pin jumps 188 mV on each share. The buffer loop crosses unity at 3.5 to 5.5 MHz with the sampling capacitor on and has only 10.4 to 28.2 dB of DC loop gain, so it cannot pull 188 mV back to 10 uV in one half period (about 10 time constants in 118 ns). | high | A 10 uA single-stage follower cannot meet this row. Either raise the pin capacitance by orders of magnitude and add a much faster, high-gain (two-stage or class-AB) buffer inside the supply budget, or take the 10 uV row back to the modulator study, which has to state what vcm error the integrator can actually tolerate. |
| 2 | `psrr` bench at 125 C. PSRR is 1.3 dB (fs_hot_high), 1.5 dB (fs_hot_low), 3.6 dB (ff_hot_high), 14.0 dB (tt_hot_high), 29.0 dB (ss_hot_high) and 39.2 dB (sf_hot_high). At -40 C and typical it is 54.6 to 57.7 dB, which is still under 60 dB. The pseudo-resistor is 7.3 GOhm at typical but only 3.5 MOhm at fs 125 C (40 MOhm at tt 125 C), so the vf corner moves from about 11 Hz to about 24 kHz and vraw (ripple -0.39 dB) reaches vf. | high | Do not use a zero-VGS lvt pseudo-resistor as the filter element over 165 C of temperature. Make vcm from a supply-independent level, so that no filter is needed, or give the pseudo-resistor a gate bias that tracks temperature. Separately, the -55 dB floor on vf at cold must be found. It was not isolated in this review. |
| 3 | `noise` bench. Input noise at 10 kHz is 81.2 to 326.7 nV/rtHz. The worst, 326.7 at fs_hot_high, is higher than the 287 nV/rtHz of the committed block. The pin's own noise (a second `.noise` on v(vcm)) is 67 to 77 nV/rtHz at cold and typical, which is buffer noise, and 289 to 321 nV/rtHz at ff and fs 125 C, where the pseudo-resistor passes vraw. | medium (stretch row, but it is what R1 is for) | Fix 2 first. Then enlarge MB3 and MB4 (2 um2 of gate each now) and lower the buffer's noise gain. Note that the OTA alone, with an ideal source on vcm (`noise_split.py`), gives 51.7 nV/rtHz at typical and 60.6 at fs_hot_high, so the 50 nV/rtHz row also needs the OTA resized. |
| 4 | Start-up, `startup.py`. vcm is within 1 mV of its final value only after 20.8 s at sf_cold_low from vf = 0, and 23.5 s from vf = vdd. The figure is 20.1 s at ss_cold_low and 12.3 s at tt_cold_low from vf = 0, and 64 ms (from 0) and 59 ms (from vdd) at typical. At sf_cold_low, 1 us after start vcm sits at 0.048 V (from 0) or 1.18 V (from vdd), both outside the input window. At power-up CF holds vf near vss, so the vf = 0 case is the normal one. No latch was seen, and every run reaches the DC value. | high | Add a start-up switch that shorts vf to vraw (a pfet or transmission gate driven by a power-on or enable pulse), held on for a few microseconds, so the pseudo-resistor only has to hold the level and never has to settle it. |
| 5 | Kick charge on vf, `kick_long.py` (vcm_load bench run for 100 periods). vf moves 53 uV by the third share at typical (119 uV at ss_hot_high) and then keeps drifting: -1.39 mV after 100 periods at typical and -1.92 mV at sf_cold_low, about -14 to -19 uV per period with no sign of slowing down. The pseudo-resistor (7 GOhm to 1.25 POhm here) cannot pull it back, so the DC common mode walks away from VDD - VSG9 by an amount the sizer's headroom check never sees. The final offset was not simulated. | high | Keep the buffer input off the kicked node. For example, put a cascode or a larger CF to Cgs(MB1) ratio between them, or refresh vf from vraw through a switch in a quiet phase. Then rerun this deck to 1 ms to confirm a bounded offset. |
| 6 | Supply current, `supply` bench. 135.8 uA (fs_cold_low) to 143.0 uA (fs_hot_high), so R1 is above the sizer's 135 uA goal at all 21 corners. The 150 uA limit still holds. MB5 alone draws 9.4 to 10.3 uA (four times IBIAS). | medium | Either count the reference in the sizer's supply model and resize, or cut MB5 to 4 fingers (about 2.5 uA) once fault 1 is settled, because the present 10 uA does not buy the vcm_load row anyway. |

## Other findings without a failing case

The buffer does not give vcm = VDD - VSG9. Its systematic offset (vcm - vf) ranges from -35.4 mV (fs_hot_high) to +7.6 mV (ss_cold_low), because the loop gain is only 10.4 dB at fs 125 C. At ss_cold_low the least margin (M5 at vcm + 0.1 V) drops to 14.9 mV, against the sizer's 22 mV prediction for the committed block. With mismatch (`ss_mm`, 20 seeds) the buffer offset reaches 24.7 mV and the least M5 margin is 0.4 mV (seed 14). No seed went negative, but 20 seeds are too few to call it a pass at 3 sigma.

Leakage onto vf could not be simulated as a real case. The kit carries no n-well to substrate diode, MB1 has no gate current (igcmod = 0) and the MIM model does not leak. A current forced from vf to vss (`leakage.py`) shows how sensitive vf is at 125 C:

| Corner | 1 pA | 10 pA | 100 pA |
|---|---|---|---|
| sf_hot_low | -0.74 mV | -7.35 mV | -69.5 mV |
| ss_hot_low | -0.23 mV | -2.28 mV | -22.3 mV |
| tt_hot_low | -0.04 mV | -0.40 mV | -3.96 mV |
| ff_hot_low | -0.01 mV | -0.09 mV | -0.85 mV |
| fs_hot_low | -0.003 mV | -0.03 mV | -0.35 mV |

MR2's n-well sits on vf, so its well junction to the substrate feeds vf directly. Extraction will not show this either, so a hand estimate from the layout is needed.

MB2 is diode-connected and falls into weak inversion at ff and fs 125 C. The VDS >= VDSAT + 50 mV rule then reads -44.8 mV (fs_hot_low). This is not a saturation fault, but it is the reason the loop gain collapses there.

## Per-corner results

| Corner | IDD uA | PSRR dB | Noise nV/rtHz | vcm noise nV/rtHz | vcm_load error uV | Pseudo-resistor GOhm | Buffer loop gain dB | Buffer PM deg (on / off) | Buffer offset mV | Least OTA margin mV |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 137.8 | 54.6 | 92.7 | 76.9 | 5402 | 7.34 | 27.3 | 92 / 90 | -6.1 | 79.3 (M5, high) |
| tt_cold_low | 136.5 | 57.2 | 81.9 | 67.9 | 4290 | 4540 | 27.6 | 92 / 90 | 3.9 | 27.5 (M5, high) |
| tt_cold_high | 137.2 | 55.5 | 83.0 | 68.6 | 3764 | 4540 | 27.9 | 91 / 90 | -7.0 | 58.9 (M5, high) |
| tt_hot_low | 139.3 | 14.1 | 176.4 | 166.2 | 7529 | 0.0397 | 22.8 | 93 / 92 | -9.3 | 101.6 (M5, high) |
| tt_hot_high | 139.8 | 14.0 | 178.2 | 167.8 | 7104 | 0.0397 | 23.0 | 93 / 91 | -19.1 | 131.2 (M5, high) |
| ss_cold_low | 137.0 | 57.7 | 82.7 | 68.6 | 4501 | 1.5e5 | 27.8 | 92 / 90 | 7.6 | 14.9 (M5, high) |
| ss_cold_high | 137.8 | 55.6 | 83.9 | 69.4 | 3918 | 1.5e5 | 28.2 | 91 / 90 | -3.4 | 45.6 (M5, high) |
| ss_hot_low | 139.1 | 29.1 | 119.9 | 104.1 | 7908 | 0.231 | 25.9 | 92 / 90 | -3.8 | 86.8 (M5, high) |
| ss_hot_high | 139.6 | 29.0 | 121.1 | 105.0 | 7428 | 0.231 | 26.2 | 92 / 90 | -14.1 | 116.1 (M5, high) |
| ff_cold_low | 136.1 | 56.9 | 81.2 | 67.2 | 4119 | 150 | 27.2 | 92 / 90 | 0.1 | 41.8 (M5, high) |
| ff_cold_high | 136.8 | 55.4 | 82.2 | 67.9 | 3638 | 150 | 27.5 | 92 / 90 | -10.9 | 73.0 (M5, high) |
| ff_hot_low | 140.5 | 3.7 | 295.2 | 289.3 | 6633 | 0.00855 | 16.6 | 98 / 96 | -18.0 | 121.5 (M5, high) |
| ff_hot_high | 141.0 | 3.6 | 298.5 | 292.5 | 6290 | 0.00855 | 16.8 | 97 / 96 | -28.3 | 151.3 (M5, high) |
| sf_cold_low | 137.7 | 57.5 | 82.0 | 68.0 | 4412 | 1.25e6 | 27.5 | 92 / 90 | 7.2 | 16.1 (M5, high) |
| sf_cold_high | 138.4 | 55.4 | 82.9 | 68.7 | 3815 | 1.25e6 | 28.1 | 91 / 90 | -4.0 | 46.8 (M5, high) |
| sf_hot_low | 139.4 | 39.2 | 108.7 | 91.5 | 7697 | 0.762 | 26.7 | 92 / 90 | -4.4 | 87.5 (M5, high) |
| sf_hot_high | 139.8 | 39.2 | 109.7 | 92.2 | 7204 | 0.762 | 27.0 | 91 / 90 | -14.7 | 116.7 (M5, high) |
| fs_cold_low | 135.8 | 56.6 | 82.3 | 68.2 | 4302 | 14.2 | 27.1 | 92 / 90 | 0.9 | 42.7 (M5, high) |
| fs_cold_high | 136.4 | 55.6 | 83.6 | 69.1 | 3819 | 14.2 | 27.3 | 92 / 90 | -9.9 | 74.5 (M5, high) |
| fs_hot_low | 142.5 | 1.5 | 321.0 | 315.4 | 5721 | 0.00347 | 10.4 | 107 / 105 | -24.7 | 63.3 (M1, low) |
| fs_hot_high | 143.0 | 1.3 | 326.7 | 321.0 | 5404 | 0.00347 | 10.6 | 106 / 105 | -35.4 | 162.1 (M5, high) |

"Pseudo-resistor" is 1/gds of MR1 plus 1/gds of MR2 at the operating point. The margin is |VDS| - VDSAT - 50 mV from the BSIM4 operating point, taken at vcm and at vcm plus and minus 0.1 V (unity feedback), over M1 to M7 and M10 to M12.

## Cases run with no fault found

- Headroom (`headroom.py`, all 21 corners, every OTA and buffer device). Every margin is positive except the diode MB2 noted above. The least values are M5 14.9 mV (ss_cold_low), MB5 92.5 mV (ss_cold_low), MB1 198.9 mV, MB4 276.9 mV and MB3 311.3 mV.
- Buffer stability (`buffer_loop.py`, Middlebrook injection at the MB2 gate, all 21 corners, with the 1 pF sampling capacitor through 100 Ohm and without it). Phase margin is 90 to 107 deg and unity gain falls at 3.5 to 9.7 MHz. No ringing risk was found, and the slow single pole is what limits fault 1.
- Start-up from vf = vdd. Nothing latched, and vcm returned to the DC value at every corner run (typical, sf_cold_low).

## Not run

- Anything after extraction. R1 has no layout, so pin, tail and wiring parasitics are not included.
- The OTA's own rows on R1 (`ac`, `loop`, `slew`, `swing`, `offset` with 30 samples).
- Real well leakage, because the kit has no model for it. Only the forced-current sensitivity above was run.
- The final level of the vf drift in fault 5. The longest run was 100 periods (24.4 us).
- Start-up at ff, fs and ss 125 C, start-up with a ramped supply, and mismatch at any corner other than ss_cold_low.
