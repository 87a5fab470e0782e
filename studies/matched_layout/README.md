# Matched layout of integrator_ota

The matched layout was first built as a patch on commit 7485a08 and signed off once in that working
tree. Its sign-off missed the gain row at sf, -40 C, 1.35 V, so it was kept here as a study. It has
since been merged into `ansatz_sizer/layout/`, and the cause of the miss is given at the end of this
page. The runs below are those of the first attempt, on the sizing of that commit.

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
the gate columns of the row below (an `xfail` in `tests/test_layout.py`).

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

## Why the gain row missed

The gain at sf, -40 C, 1.35 V is set by the headroom of M6, whose drain sits at vcm in the
testbench, so it follows the reference's level. An operating point of the extracted netlists at
that corner (the ac testbench's deck with `.op` in place of the AC run) gave:

| Netlist | vcm | shift (VGS of MLN) | ibias |
|---|---|---|---|
| schematic | 227.9 mV | 796.4 mV | 525.1 mV |
| one-row layout (committed) | 210.4 mV | 814.6 mV | 513.6 mV |
| matched layout | 194.7 mV | 797.8 mV | 520.0 mV |

The first reading put the difference down to an IR drop on the one-row layout's 331 um output rail,
which runs MLA hot and lifts the shift node by 17 mV. That is part of it, but most of the 33 mV
between the schematic and the matched layout comes from the schematic itself. The netlist wrote
every device as one instance with the total width and nf fingers, while Magic extracts one instance
a finger. The kit's corner models shift vth0 by a term in 1/W of the width an instance is given, so
at every corner but typical the two forms are different devices. The same schematic with every
finger written as an instance of its own gave, at that corner:

| Schematic netlist | vcm | Gain | Gain at vcm - 0.1 V |
|---|---|---|---|
| nf form | 227.9 mV | 60.98 dB | 54.66 dB |
| one instance a finger | 192.6 mV | 59.72 dB | 49.10 dB |
| matched layout, extracted | 194.7 mV | 59.69 dB | 49.01 dB |

So the extracted matched layout follows a schematic written finger by finger to 2.1 mV and 0.03 dB.
Splitting the reference's devices one at a time moved vcm by up to 18.5 mV (MB6 by -18.5 mV, MB1
and MB7 by +7.2 mV each). Splitting the amplifier's own devices left vcm where it was, apart from
the bias diode M8 (+2.8 mV). At typical the two forms
agree to the printed digits. These runs used `signoff sim signoff/integrator_ota.toml ac loop swing
supply --schematic` on netlists rewritten by a script outside the repository, on 2026-12-24.

The netlist, the sizer's tables and the reference's candidates now model every device finger by
finger (see `doc/design_review.rst`, section "Fingers against the nf form"), and the sizer sized the
block again on that model before this layout was merged.

## Run time

The RC-extracted netlist is what every sign-off testbench simulates. The eight deck testbenches at
typical took 229 s on one core on the matched layout against 137 s on the one-row layout
(`signoff sim signoff/integrator_ota.toml ac loop slew supply noise psrr swing vcm_load --corner
typical -j 1`). The extracted netlists held 28,900 and 20,237 resistors. A variant that also folded
M6 into two rows and M7 into six held 36,300 resistors, and one ac run at typical took 31 s on it
against 15 s with M6 whole, so M6 is left whole here.
