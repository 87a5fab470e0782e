# Matched layout of integrator_ota

`matched_layout.patch` turns the committed one-row layout into a matched, folded and guarded one.
Apply it from the root of the repository with `patch -p1 < studies/matched_layout/matched_layout.patch`,
then run `ansatz-sizer layout`. It changes only `ansatz_sizer/layout/` and `tests/test_layout.py`.
It is kept as a study because, after extraction, the block it builds misses the gain row at
sf, -40 C, 1.35 V, and its sign-off takes about 1.7 times as long (see below).

## What it builds

| Rows, top to bottom | Devices | Arrangement |
|---|---|---|
| tail | M5 | two rows of 19 fingers |
| pair | M1, M2 | one row, ABBA three times in units of 4 fingers, a dummy of 2 fingers at each end |
| mirror | M3, M4 | one row, ABBA twice in units of 4 fingers, a dummy at each end |
| output | M8, M10, M7 | four rows of 36 fingers of M7, with M8 and M10 west of the first |
| sink | M11, M6 | one row, with CC and CBF east of it, their tops under the last output row |
| reference | MLS to MB9 | an nfet row and a pfet row, with CP and CFF east of them |

A device wider than 85 um in one row is folded into units, one row a unit, lined up so that one
metal3 column joins their gates and another their drains. The pair's units share one centroid in
both directions. Every dummy has gate, drain, source and body on the row's body net (the tail for
the pair, vss for the mirror), so it conducts nothing and LVS drops it. An n-tap ring on vdd, in its
own n-well 2.1 um from the pair's well, encloses the tail rows, the pair and its dummies, and a
p-tap ring on vss encloses the mirror and its dummies. Both are painted closed in tap, contact,
local interconnect, mcon and metal1. The inputs enter on the west edge above the pair and the
output leaves on the east edge, so no input wire runs along vout or x. A pair too wide for one row
of 100 um takes an even count of rows, AB over BA, and then the drain columns of an upper row pass
the gate columns of the row below (an `xfail` in the patched `tests/test_layout.py`).

## What was measured

The runs below were made in the working tree of commit 7485a08 with this variant in place, on
2026-12-24.

| Run | Result |
|---|---|
| `ansatz-sizer layout`, then `signoff run signoff/integrator_ota.toml --only drc,lvs` | DRC and LVS pass; 140.9 um by 86.3 um, 12,167 um2, aspect ratio 1.63 |
| `ansatz-sizer check-guard-ring` | pass, every first-stage device inside its ring |
| `pytest tests/test_layout.py` (patched) | 60 passed, 1 listed miss |
| `signoff run signoff/integrator_ota.toml -j 8` | spec took 2354 s; 8 of its 12 rows passed |

The rows of that sign-off run that failed, and the stretch rows:

| Row | Worst after extraction | Corner |
|---|---|---|
| gain | 59.69 dB, limit 60 dB | sf, -40 C, 1.35 V |
| input_offset (pending) | 12.91 mV | fs, -40 C, 1.65 V |
| gain_at_step_low (pending) | 49.01 dB | sf, -40 C, 1.35 V |
| vcm_settling (pending) | 2066 uV | ss, 125 C, 1.35 V |
| input_noise (stretch) | 603.7 nV/rtHz | ss, 125 C, 1.35 V |
| psrr (stretch) | 27.5 dB | fs, 125 C, 1.35 V |
| area (stretch) | 12,167 um2, met | |
| modulator_sqndr (stretch) | 97.30 dB, met | sf, -40 C, 1.35 V |

The fault runs of that sign-off run that finished before it was stopped failed as they must:
`cut_spacing` in DRC (KLayout via.2 at 1 um, 60.1 um), `opened_tail` and
`stage2_input_output_short_lvs` in LVS, and `opened_tail_supply` with a supply current of 11.3 uA
against the 114.6 uA floor.

## Why the gain row misses

The gain at sf, -40 C, 1.35 V is set by the headroom of M6, whose drain sits at vcm in the
testbench, so it follows the reference's level. An operating point of the extracted netlists at
that corner (the ac testbench's deck with `.op` in place of the AC run) gave:

| Netlist | vcm | shift (VGS of MLN) | ibias |
|---|---|---|---|
| schematic | 227.9 mV | 796.4 mV | 525.1 mV |
| one-row layout (committed) | 210.4 mV | 814.6 mV | 513.6 mV |
| matched layout | 194.7 mV | 797.8 mV | 520.0 mV |

In the one-row layout M8 sits at the west end of a 331 um output row whose vdd rail carries the
current of M7 to the east strap, so its source sits about 6 mV lower than in the matched layout
(the ibias node, one diode drop below it, differs by 6.4 mV). MLA, which mirrors M8 through the bias
filter but sits on a short rail, then runs with that much more source-gate voltage, and its larger
current lifts the level's shift node 17 mV above the schematic. In the matched layout the rails are short, and
the level's shift node follows the schematic to 1.4 mV. In both extractions the buffer also holds
vcm only 8 mV to 9 mV above its level node, against 35 mV on the schematic. A likely cause, not
checked by a run here, is that the buffer's pair MB1 and MB2 (2 and 8 fingers) is extracted finger
by finger, so the PDK's vth shift with width no longer differs between them. So the committed block
meets the gain row only with the help of that IR drop, and the matched layout shows the margin that
the sizing really has. The sizer needs to centre vcm for the extracted level before this layout can
be signed off.

## Run time

The RC-extracted netlist is what every sign-off testbench simulates. The eight deck testbenches at
typical took 229 s on one core on the matched layout against 137 s on the one-row layout
(`signoff sim signoff/integrator_ota.toml ac loop slew supply noise psrr swing vcm_load --corner
typical -j 1`). The extracted netlists held 28,900 and 20,237 resistors. A variant that also folded
M6 into two rows and M7 into six held 36,300 resistors, and one ac run at typical took 31 s on it
against 15 s with M6 whole, so M6 is left whole here.
