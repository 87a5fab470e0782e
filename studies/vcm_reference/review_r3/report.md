# Review of the vcm reference R3

This report is kept as the reviewer wrote it. Its decks, run folders and printed output are now written below `build/studies/vcm_reference/review_r3/`, and `integrator_ota_r3.spice` is the netlist `PROPOSAL` of `common.py`.

R3 was run as the schematic subcircuit `integrator_ota_r3.spice`, which is identical to `netlist(R3)` of `studies/vcm_reference/buffer_r2.py` (checked by text comparison). Every run went through the project runner with its default seed (1), one thread and at most three ngspice processes at a time. The scripts are in this folder, each deck is in `decks/`, each run folder and log is in `runs/`, and the printed output of each script is kept as `out_*.txt`. There is no layout of R3, so no figure here is post-extraction.

Two sets of simulator options were used, and each figure below names its set.

| Set | Options | Used by |
|---|---|---|
| tight | `chgtol=1e-20 reltol=1e-5 abstol=1e-15 vntol=1e-8`, gear | `vcm_load.py`, `kick_long.py`, `startup.py`, `pseudo_direct.py` |
| bench | the bench's own options (ngspice defaults, reltol 1e-3) | `headroom.py`, `mismatch.py`, `mismatch_committed.py`, `benches.py`, `buffer_loop.py`, `pseudo.py` |

## Faults

| # | Failing case | Severity | Suggested fix |
|---|---|---|---|
| 1 | Input window at sf_cold_low (`headroom.py`, bench options). The buffer adds a systematic offset of +25.2 mV (vf 0.3877 V, vcm 0.4129 V), so vcm sits on the window's upper end (0.413 V) and M5 has -0.3 mV of margin at vcm + 0.1 V with no mismatch at all. The systematic offset is +9.4 mV to +29.0 mV at 19 corners (-0.4 mV at fs -40 C). With 30 mismatch copies (`mismatch.py`, `MC_MM_SWITCH=1`, seed 1) the buffer offset at sf_cold_low has a mean of +27.9 mV and a sigma of 13.3 mV (+1.7 mV to +56.5 mV), and M5 at vcm + 0.1 V is below its margin in 13 of 30 copies, at worst -38.9 mV. The count is 10 of 30 (worst -26.6 mV) at ss_cold_low and 8 of 30 (worst -21.8 mV) at tt_cold_low. The committed block with the same seed fails in 2 of 30 copies at sf_cold_low, at worst -7.3 mV (`mismatch_committed.py`). The causes are the buffer's DC loop gain of only 25.7 dB to 27.5 dB (fault 6 table), ratio-8 mirrors at L = 0.5 um whose input and output sit at different VDS, and mirror devices of 0.5 um2 (MB3, MB4, MB7) and 1 um2 (MB8). | high | Reduce the buffer's offset to a few millivolts at 3 sigma. This needs far more loop gain (longer output devices, or a second gain stage) and mirror devices with several square micrometres of gate each. Independently, move the raw level towards the middle of each corner's window, because at sf_cold_low it has 165 mV of room below and only 25 mV above. |
| 2 | `psrr` bench at every corner (bench options). PSRR is 27.5 dB to 28.2 dB at -40 C and typical, 25.4 dB at ss 125 C, 13.6 dB at tt 125 C, 3.3 dB at ff 125 C and 1.0 dB at fs 125 C, against 60 dB. At typical vf carries -56.1 dB of the ripple but the pin carries -27.8 dB, so at cold the buffer itself limits the rejection (about 27 dB of loop gain against the supply injected by MB9 and MB5). At 125 C the pseudo-resistor collapses (fault 7) and vf carries -1.05 dB (fs), -3.3 dB (ff) and -13.7 dB (tt) of the raw level's ripple. | high (stretch row, and it is one purpose of R3) | A zero-VGS lvt pseudo-resistor cannot filter over 165 C of temperature. This was fault 2 of the R1 review and R3 keeps the same MR1, MR2 and CF. Derive the level from a supply-independent reference, or refresh vf from vraw with a sampled switch, and give the buffer at least 60 dB of supply rejection at 10 kHz. |
| 3 | `noise` bench at every corner (bench options). Input noise at 10 kHz is 180.6 nV/rtHz (fs_cold_low) to 380.3 nV/rtHz (fs_hot_high), against 50 nV/rtHz. At ff and fs 125 C it is worse than the 287 nV/rtHz of the committed block. The pin's own noise is 174.6 nV/rtHz to 375.5 nV/rtHz. At typical the largest terms (`pseudo.py`) are the flicker noise of MB3 (95.4 nV/rtHz, of which 86.4 is 1/f), MB7 (89.2), MB4 (87.2) and MB8 (84.6). At fs 125 C the raw level's M12 and M11 (159.4 and 156.7 nV/rtHz) and MR1 and MR2 (129.2 each) pass through the filter. | medium (stretch row) | Enlarge the buffer's mirror devices. Flicker noise falls with the square root of gate area, so MB3, MB4, MB7 and MB8 need roughly 16 times their area to come to about 20 nV/rtHz each. Fix 2 removes the raw level's noise at 125 C. |
| 4 | `supply` bench at every corner (bench options). The supply current is 139.8 uA (ff_cold_low) to 149.79 uA (fs_hot_high). It is above the sizer's 135 uA goal at all 21 corners and 0.21 uA under the 150 uA limit at fs_hot_high, before any extracted leakage or wiring. The buffer draws about 17.8 uA at fs_hot_high (MB9 13.89 uA, MB5 2.60 uA and the MB7 branch). Even if a resized amplifier gives up 10 uA, the block stays at about 139.8 uA there. | high | Count the reference in the sizer's supply model, and cut the class-A output current (the ratio-8 output branch is three quarters of the buffer's current). A class-AB output stage, or a large pin capacitor (fault 6) that lets a smaller output current meet vcm_load, can recover it. |
| 5 | Start-up from vf = 0 (`startup.py`, tight options, 100 s transient). vcm is within 1 mV of its DC value only after 21.5 s at sf_cold_low, 21.2 s at ss_cold_low and 13.3 s at tt_cold_low. At sf_cold_low vcm is 0.058 V after 1 us and after 1 ms and 0.137 V after 1 s, far below the window's lower end of 0.223 V. From vf = vdd the figure is 23.3 s at sf_cold_low (vcm 1.305 V at 1 ms) and 67.7 ms at typical. At power-up CF holds vf near vss, so the vf = 0 case is the normal one. | high | Add a start-up switch that shorts vf to vraw during a power-on or enable pulse of a few microseconds, so the pseudo-resistor only holds the level. This was fault 4 of the R1 review and is not addressed in R3. |
| 6 | Buffer stability with the sampling capacitor disconnected (`buffer_loop.py`, Middlebrook injection at MB2's gate, bench options). Phase margin is 31.0 deg (ss_hot_high) to 35.4 deg (ff_cold_low), with unity gain at 78 MHz to 131 MHz. With 50 fF of wiring on the pin it is 35.9 deg to 40.7 deg. With the 1 pF capacitor through 100 Ohm it is 70.9 deg to 76.2 deg at 19.0 MHz to 26.0 MHz. DC loop gain is 25.7 dB to 27.5 dB. | medium | During phase 1 the pin is loaded only by the OTA's input and the buffer's own drains, so it rings on every disturbance. Put a pin capacitor on vcm (the generator's `cp`), which also reduces the 0.39 V to 0.40 V jump on every share, and size the buffer for the capacitor-free phase. |
| 7 | Pseudo-resistor over temperature (`pseudo_direct.py`, tight options, MR1 and MR2 alone at 0.6 V, plus and minus 1 mV). The series resistance is 2.0 TOhm (sf -40 C), 7.29 GOhm (typical), 0.74 GOhm (sf 125 C), 39.7 MOhm (tt 125 C), 8.5 MOhm (ff 125 C) and 3.46 MOhm (fs 125 C), nearly six decades. With CF (about 1.8 pF) the filter corner goes from 0.04 Hz to 25.5 kHz, which is above the 10 kHz at which PSRR and noise are judged. `1/gds` at the operating point (`pseudo.py`) overstates the value at -40 C (1.25 POhm at sf) because the diode-connected devices conduct through gm as well. | high (cause of faults 2, 3 and 5) | Replace the element, as in fault 2. A gate-biased pseudo-resistor whose VGS tracks temperature, or a switched refresh, keeps the corner inside one decade. |
| 8 | vcm_load run on for 100 periods (`kick_long.py`, tight options). The row holds at the third share but not in continuous operation. At the end of the 100th phase 2 the pin error is -57.9 uV at fs_hot_low, -15.8 uV at typical and -8.7 uV at sf_cold_low, and vf has moved -53.8 uV, -13.7 uV and -4.0 uV. The drift at typical is -1.1 uV after 10 periods and -13.7 uV after 100, with no sign of settling. | high | The kick couples through MB1's gate capacitance onto vf, which nothing holds at the rate of the clock. Keep vf off the kicked tail (a larger CF to gate capacitance ratio, a cascode or a separate input device), then rerun this deck for 1 ms and confirm a bounded offset. The bench should also read the error after enough periods to show the steady value. |

## Cases with no fault found

- `vcm_load` bench at all 21 corners with tight options (`vcm_load.py`). The error at the third share is 1.5 uV (fs_cold_high) to 9.9 uV (fs_hot_low), so it passes everywhere, but with 1% margin at fs_hot_low and 10% at fs_hot_high (9.0 uV) and with no extracted parasitics. vf moves -3.4 uV to +0.2 uV in the three periods. The pin jumps by 0.39 V to 0.40 V on every share (peak 1.50 V at fs_hot_high).
- Headroom of the other devices (`headroom.py`, all 21 corners, bench options). Apart from M5 in fault 1, every OTA device keeps its margin at vcm and at vcm plus and minus 0.1 V. Over the 21 corners the least OTA margins after M5 are M1 107.6 mV at vcm - 0.1 V (fs_hot_low) and M6 193.0 mV at vcm - 0.1 V (sf_cold_low), and the least buffer margins are MB5 95.9 mV (sf_cold_low), MB1 180.3 mV (fs_hot_low), MB9 282.1 mV (fs_hot_low) and MB6 294.1 mV (sf_cold_low). With mismatch the least MB5, MB1, MB6 and MB9 margins are 58.4 mV, 297.9 mV, 262.4 mV and 642.0 mV, and M2 and M6 at vcm - 0.1 V keep 154.7 mV or more.
- MB8 reads -88.7 mV (fs_hot_low) to -25.7 mV (ff_hot_high) against the VDS >= VDSAT + 50 mV rule. It is a diode-connected device in weak inversion, so this is not a saturation fault, but its low VSD against MB9's is one source of the systematic offset in fault 1.
- Latch-up at start-up. In every start-up run (sf_cold_low, ss_cold_low, tt_cold_low from vf = 0, and sf_cold_low and typical from vf = vdd) vout followed vcm and every run reached the DC value.

## Not run

- Anything after extraction, because R3 has no layout. The pin, tail and vf wiring and the MIM capacitor's plate parasitics are missing from every figure.
- The OTA's own rows on R3 (`ac`, `loop`, `slew`, `swing`, and `offset` with 30 samples per corner).
- `vcm_load` with the bench's default options, because they cannot resolve 10 uV.
- A transient of the phase-1 ringing in fault 6. Only the AC loop gain was run.
- Leakage onto vf. The kit has no n-well to substrate diode for MR2's well, which sits on vf.
- Start-up at 125 C and at ff and fs, and start-up with a ramped supply.
- Mismatch at any corner other than sf_cold_low, ss_cold_low and tt_cold_low, and any seed other than 1.
- `kick_long.py` beyond 100 periods (24.4 us) and at corners other than sf_cold_low, typical and fs_hot_low.
