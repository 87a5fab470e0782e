# ansatz-sizer

ansatz-sizer turns a modulator-level requirement into a sized, laid-out and signed-off sky130 OTA
for the first integrator of a second-order switched-capacitor delta-sigma modulator.

## The design

The block's figures, pins, operating conditions and open items are in its datasheet,
[`designs/integrator_ota/datasheet.md`](designs/integrator_ota/datasheet.md), which is written from
the last sign-off run. The second integrator's op-amp, the relaxed OTA, has its own,
[`designs/relaxed_ota/datasheet.md`](designs/relaxed_ota/datasheet.md).

The integrator OTA is a two-stage Miller amplifier on the sky130 PDK. A pfet_01v8_lvt input pair
(M1, M2) with its n-well on the tail node and a pfet_01v8_lvt tail source (M5) drives an
nfet_01v8_lvt mirror load (M3, M4). An nfet_01v8_lvt common-source stage (M6) with a
pfet_01v8_lvt current-source load (M7) drives the output. The Miller capacitor is made of
`sky130_fd_pr__cap_mim_m3_1` unit squares between the first-stage output and the output, with no
nulling resistor. M8 is the bias diode on the `ibias` pin.

The block carries its own input common-mode reference on the `vcm` pin. It is built from a level
referred to vss and a buffer, and it takes no filter on the supply, so the pin does not follow vdd.

- **Level.** MLA sources 1.25 uA into an nfet_01v8 diode MLN, and MLS sinks 0.625 uA from MLP, a
  pfet_01v8_lvt diode at the input pair's current density whose source and n-well sit on MLN's drain.
  The level is VGS of MLN less VSG of MLP. It falls where the pair's VSG grows, as the window's high
  end does, and it moves with temperature much as the window does. The sizer chooses MLN's length and
  MLP's finger count so that the pin sits as far inside every corner's window as the grid allows.
- **Bias filter.** MLA, the buffer's tail MB5 and the nfet bias source M10 take their gate from `ibf`,
  which is `ibias` low-passed by MRN and MRP (an nfet and a pfet of 10 um in parallel) and the MIM
  capacitor CBF to vdd. Each share of the sampling capacitor moves vout, and through the large M7 and
  M5 gates it kicks `ibias` for about 100 ns. Without the filter, the level drifted by 27 uV to
  69 uV by the 20th share.
- **Buffer.** A pfet pair (MB1 with 2 fingers, MB2 with 8) on a 1.25 uA tail drives nfet diodes.
  MB6 sinks at the pin at 20 times MB3, and MB9 sources at 5 times MB8. The quiescent pin branch is
  about 5 uA, and the pin can sink about 25 uA when the shared charge pushes it up. CFF couples the
  pin onto MB6's gate, so the sink answers before the mirror does. CP is a 15 um MIM capacitor on the
  pin.

The reference draws about 9 uA, and M10 0.625 uA more. Every testbench drives the non-inverting
input from `vcm`.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm |
| vout | output | single-ended output, 2 pF load |
| vcm | output | input common-mode reference |
| ibias | bias | the testbench draws IBIAS out of this pin through the M8 diode |
| vdd, vss | supply | 1.5 V nominal, 1.35 V to 1.65 V |

The specification rows and corners are in `signoff/integrator_ota.limits.toml`, a copy of the
locked file. The sizing in `designs/integrator_ota/sizing.toml` is written by `ansatz-sizer size`
and committed as a generated file, with its prediction report `designs/integrator_ota/prediction.md`.
Open items are listed in `signoff/pending`.

The device sizes of the committed sizing are in the table "Devices" of
`designs/integrator_ota/prediction.md`, which `ansatz-sizer size` writes with the sizing, so it never
disagrees with `sizing.toml`. M8 is the bias diode on `ibias`, M10 and M11 the nfet bias branch of
the reference. The reference's devices and capacitors are listed with their sizes in `sizing.toml`.

## Modulator study

The OTA's least figures come from a numpy model of the modulator it serves, the reference loop of
the lab manual (Integrated Heterogeneous Systems Design, Lab Manual, section 4.3): two integrators
with ki1 = 0.3 and ki2 = 0.7, a feed-forward path kff = 2.0, a one-bit quantiser and DAC, and finite
gain, slew rate and GBW in each op-amp. It runs at 4.096 MHz for 16384 samples and reports SQNDR
over the 8 kHz band after a Blackman window, as the lab's test scripts do. The requested 2 kHz tone
is placed on the nearest odd bin of the record (2.25 kHz, bin 9), and a point is judged on its least
SQNDR over seven amplitudes from -0.5 dB to +0.5 dB about -6 dBFS (`amplitude_offsets_db` in the
requirement). `doc/modulator.rst` derives the integrator update and describes the search.

`ansatz-sizer model` scales the three figures of the first integrator's op-amp together downward on
a fixed logarithmic grid from the reference point (10000, 20 V/us, 40 MHz), then scans each alone
with the others held until nothing changes. It prints the table below and writes the least figures,
scaled to the sky130 loop (0.3 V full scale, so slew rates times 0.15), into
`designs/integrator_ota/least_opamp.toml`. `ansatz-sizer size` targets, row by row, the stricter of
the specification's limit and that figure. The plots of the study go into `build/model/`: the output
PSD at the reference point and at the least point with the band and signal bins marked, and SQNDR
against input amplitude from -80 dBFS to +3 dBFS.

The model step on the default requirement printed (`ansatz-sizer model --out build/least_check.toml
--no-plots` on 2026-12-25, whose output is identical to the committed file):

| Figure | Each alone, the others ideal | Least together, lab loop | Least together, sky130 loop |
|---|---|---|---|
| gain | 70.79 V/V | 125.9 V/V (42.0 dB) | 42.0 dB |
| slew rate | 7.962 V/us | 10.02 V/us | 1.504 V/us |
| GBW | 0.7981 MHz | 12.65 MHz | 12.65 MHz |
| SQNDR of the three together | 93.73 dB | 92.23 dB (15.03 bits) | the same |

The reference point gives 95.43 dB (15.56 bits) over the set. Every least figure lies below the
specification's limit, so the specification sets the sizing. The same run made 160 evaluations of
the set in 7 scans in 9.5 s of CPU, and the whole model step, with the scans of each figure alone and
without the plots, took 17.9 s of CPU. The model settles each integrator in both phases, and before
it did so the least figures were 30.0 dB, 1.893 V/us and 15.92 MHz. `doc/modulator.rst`, sections
"Results" and "Agreement with the numpy model", says how far they moved and why.

### Second integrator

The same search serves the second integrator's op-amp, the relaxed OTA (`relaxed_ota`). Its
requirement, `requirements/second_integrator.toml`, holds the first integrator's op-amp at the
minimums of its specification (60 dB, 8 V/us and 20 MHz in `[modulator.first]`) and starts the
search at the relaxed OTA's locked limits. Run it from the top of the repository with:

    .venv/bin/ansatz-sizer model --integrator second -j 2

`--integrator second` reads `requirements/second_integrator.toml` unless `--requirement` names
another file, and the step refuses a requirement that searches the other integrator. The least
figures go into `designs/relaxed_ota/least_opamp.toml` and the plots into `build/model/relaxed_ota/`.
With `-j 2` the figures outside the search are made in a worker meanwhile, which takes the step from
about 14 s to 10 s, and no figure changes. The sizer of the relaxed OTA reads the file (section
"Relaxed OTA").

`make model` runs both integrators' searches and then `studies/second_integrator/figures.py`, which
writes the figures at the locked limits and against the issue's independent loop into
`studies/second_integrator/recorded.txt`. Run it after every change to the loop. The 2026-12-25 run
(`make model JOBS=4` on commit bd88413 with the two-phase integrator uncommitted) gave 41.0 dB,
0.4 V/us and 1.413 MHz as the least point (93.51 dB), 93.74 dB at the locked limits, and at least
92.02 dB over gains within 2 dB of the limit. `doc/modulator.rst`, section "Second integrator", gives every figure and compares them with
the independent loop.

With both blocks at their worst figures after RC extraction, the loop keeps 94.39 dB, the least over
the amplitude set against the 92 dB stretch target (`studies/two_blocks/two_blocks.py
--first-datasheet designs/integrator_ota/datasheet.md` at commit 986c5ce, recorded in
`studies/two_blocks/recorded.txt`). The first op-amp stood at 61.072 dB, 16.457 V/us and 22.349 MHz
from the sign-off of 06b4892, and the second at 61.091 dB, 9.124 V/us and 11.897 MHz from the
sign-off on the tree of 84560f2. `doc/modulator.rst`, section "Both blocks' extracted figures", gives the runs.

## Sizing

The sizer follows the gm/ID method on lookup tables of the kit's own models.

`ansatz-sizer lut` runs one ngspice process for each process and temperature that the 21 corners
use (11 of them, because the typical point is the only corner at 27 C). Each process loads the kit
models once and sweeps VGS and VDS at three VSB values for every length of both devices, at 1, 4
and 16 fingers with the ad, as, pd and ps of Magic's generators. The kit shifts vth0 by a term in
1/W of the width an instance is given at every corner but tt, and Magic extracts one instance a
finger, so the sizer models every device finger by finger: each field comes from the single-finger
sweep, except the junction capacitances capbd and capbs, which follow the sharing of diffusion
strips and are blended linearly in 1/nf between the swept counts. The netlist writes one kit
instance a finger for the same reason (`doc/design_review.rst`, section "Fingers against the nf
form"). The tables keep ID, gm, gds, gmbs, every intrinsic charge derivative of gate, drain and source,
capbd, capbs, the overlap capacitances, vth and vdsat, and the capacitance of MIM units from 8 um to
30 um on a side. They are written to `build/lut/`.

`ansatz-sizer size` reads the tables, the locked limits, the project rows of
`signoff/integrator_ota.toml` and the requirement `requirements/first_integrator.toml`. For every
candidate of the requirement's fixed grid (its `[grid]` table) it solves the bias point at each corner and predicts every row: DC gain
at vcm and at vcm plus and minus 0.1 V, unity-gain frequency and phase margin by nodal analysis
with the full charge matrix of each transistor and the wiring allowance (the phase margin the lesser
of the loop with vinp on the reference's pin, as in use, and with vinp on a quiet reference), both slew rates from the
pair's large-signal current at the 0.2 V step (the unity-gain frequency and the slew rates with the
Miller capacitor at the kit's high MIM corner, the phase margin with it at the low corner), supply current, offset (the pair term
sqrt(2) sw_mm_vth0 / sqrt(WL), the mirror term weighted by gm3/gm1, and the systematic offset) and
the saturation margin VDS - VDSAT - 50 mV of every device at all three input levels. Saturation at
vcm is required of every candidate, and saturation at vcm plus and minus 0.1 V is judged with the
project rows `gain_at_step_high` and `gain_at_step_low`. The sizer keeps the candidate with the
least typical supply current that meets every row at every corner with the requirement's margins
(10%, 5 deg on phase margin, 10% below the supply maximum, 30% on offset). When none does, it
spends the margins one by one, each to zero, in the order of the requirement's `[search] spend`
list, and only when every margin is spent does it give up a row, in the order of `[search] relax`
(the project's step rows first, then offset, then gain). For each set of rows given up it again
spends as few margins as it can. The prediction report says which margins were spent and which
rows were given up. The whole of `ansatz-sizer size` took 1 min 52 s on 8 cores (three reference rounds). The
prediction report also lists, for each corner, the input common-mode window of the chosen sizing:
the lowest and highest vcm at which every device keeps its saturation margin at that level and
0.1 V either side, and the device that fails first beyond each end.

The sizer sizes the common-mode reference in a step of its own before the amplifier.
`ansatz_sizer/reference.py` simulates 24 level candidates (MLN from 4 um to 16 um long, MLP of 7 to
20 fingers) with the fixed buffer and filter at each corner, one ngspice operating point a corner,
and reads the pin's level and the reference's own supply current, then drives 1 A into each pin in
an AC run at five points a decade from 1 MHz to 100 MHz, with the MIM capacitors at their low corner
and the wiring allowance `bda_ff` on the sink's gate, and reads the pin's admittance, which the
loop sees through M2's gate charge because the tail follows the output. The amplifier is then searched
with that level as its input common mode and that current added to its supply. The level candidate
farthest inside every corner's window takes the next round, and the rounds stop when the level
stays (at most three). The windows move with each round's sizing, so the level can swing between
rounds, and the round whose level keeps the most margin inside its own sizing's windows is kept. The bias row of the grid is held at 2.5 uA into four fingers at L = 2 um,
because the reference's sources mirror M8. The chosen level, current and pin admittance at each corner are
written into `sizing.toml` as `[level.CORNER]` tables, which the prediction code and `ansatz-sizer
verify` read.

`ansatz-sizer verify` sizes, runs every deck bench of the sign-off configuration on the schematic
at all 21 corners, and measures the offset from 30 mismatch copies of the block, six copies a deck
on seeds of their own, because every finger draws its own mismatch and one deck of 30 copies needs
about 4.7 GB. A missed row raises its margin in the requirement file and the sizer runs again, for at
most three rounds, and the rounds stop early when the raised margins leave the sizing unchanged.
It writes `designs/integrator_ota/verification.md` and the row `supply_current_floor` (the least
supply current less half the least tail current) of `signoff/integrator_ota.toml`. CI runs
`ansatz-sizer verify --short`, which covers typical and the two corners with the least predicted
margin and fails on a missed row that is not pending.

The wiring allowance of the requirement is the capacitance that extraction adds on x (to ground and
to vout), mir, tail and vout, and on bda, the gate of the reference's sink, whose wiring raises the
pin's impedance. `ansatz-sizer wiring` sums it from the netlist of `signoff extract
signoff/integrator_ota.toml` and prints it as a `[wiring]` table. On the matched layout it reads
53.0 fF, 37.4 fF, 29.6 fF, 88.7 fF and 116.5 fF, against the requirement's 80, 35, 68, 345 and
95 fF, which came from the first, wide layout. With the measured figures the prediction of the
committed sizing lies within 0.3 deg and 1.1% of its extracted phase margin and unity-gain
frequency, and the sizer would choose a sizing of about 4 uA less with 0.8 deg of predicted phase margin,
so the requirement keeps the older, pessimistic figures (`studies/compensation/plain_miller/README.md`,
attempt 5). Its bda allowance, 32.0 fF, is the tool's sum on the extracted netlist of the layout of
3f832b1.

`ansatz-sizer check-prediction` compares the predicted gm and gds of every transistor and the
predicted unity-gain frequency at typical with the ngspice operating point and AC run of the
netlist, within 15%, and the predicted gain, phase margin, supply current and slew rates within
2 dB, 2 deg, 5% and 35%. The slew prediction leaves out the charge that the tail node takes during
the edge, so it reads high.

## Layout

`ansatz-sizer layout` writes one Magic Tcl script that draws every device with Magic's own sky130
generators, paints the rails, wires and pin labels, and saves the flattened cell with its GDS and
LEF. The cell is the one that the sizing file names, so `ansatz-sizer layout --sizing
designs/relaxed_ota/sizing.toml` draws `relaxed_ota` into `build/relaxed_ota/` with the same code.
It runs in two steps. The placement (`ansatz_sizer/layout/placement.py`) stacks the device rows
and the channels between them, puts the capacitors beside the second stage and the reference beside
or under them, and assigns a track to every net. The routing (`ansatz_sizer/layout/routing.py`)
then joins the terminals with metal2 tracks in the channels and metal3 columns across them, and
refuses any two shapes of different nets closer than their layer's spacing before a script is
written.

| Rows, top to bottom | Devices | Arrangement |
|---|---|---|
| tail | M5 | one row of 32 fingers |
| pair | M1, M2 | one row, ABBA three times in units of 4 fingers, a dummy of 2 fingers at each end |
| mirror | M3, M4 | one row, ABBA in units of 4 fingers, a dummy of 2 fingers at each end |
| output | M8, M10, M7 | five rows of 32 fingers of M7, with M8 and M10 west of the first |
| sink | M11, M6 | one row, M6 whole (81 fingers), with CC and CBF east of it |
| reference | MLS to MB9 | an nfet row and a pfet row, with CP and CFF east of them |

A device wider than 85 um in one row is folded into units, one row a unit, lined up so that one
metal3 column joins their gates and another their drains. M6 is left whole, because folding it as
well made every extracted testbench about twice as slow. The pair's units share one centroid in
both directions. Every dummy has gate, drain, source and body on its row's body net (the tail for
the pair, vss for the mirror), so it conducts nothing and LVS drops it. An n-tap ring on vdd, in its
own n-well 2.1 um from the pair's well, encloses the tail, the pair and its dummies, and a p-tap
ring on vss encloses the mirror and its dummies. Both are painted closed in tap, contact, local
interconnect, mcon and metal1. The inputs enter on the west edge above the pair and the output
leaves on the east edge, so no input wire runs along vout or x. The cell is 149.1 um by 86.3 um (LEF),
an aspect ratio of 1.73. A pair up to 150 um long stays in one row. A longer one takes the fewest
even count of rows, AB over BA, that fit 100 um, and then the drain columns of an upper row pass the
gate columns of the row below (an `xfail` in `tests/test_layout.py`). `studies/matched_layout/README.md`
records the first attempt at this layout and why its gain missed.

### Placement variants

Sizes that the floorplan above was not drawn for can leave a column without room, or make the cell
longer than twice its width. The layout step therefore tries a fixed list of placement variants
(`VARIANTS` in `ansatz_sizer/layout/placement.py`) in order and keeps the first that routes with an
aspect ratio of 2 or less. If none does, it keeps the routed variant with the least aspect ratio, and
if none routes it stops with the first variant's error. The step prints the variant it took. The
first variant is the floorplan described above. The committed sizing of integrator_ota takes it, and
its script, GDS and LEF are the same as before the list existed. The list holds every combination of the changes below,
ordered so that a change lower in the table is tried before one above it.

| Change | Needed for |
|---|---|
| the pair in rows of at most 100 um instead of one row of up to 150 um | a one-row pair that does not route or makes the cell too long |
| the gate bars of the mirror's units joined in metal1 | a mirror of one-finger units, where the gate and drain columns of a unit cannot keep the column pitch |
| the tail's gate bar carried west to the end of the pair's rows | a short tail, whose bias column would otherwise cross the mirror's columns |
| M6 folded once or twice more | a wide second stage that makes the cell too long |
| CP and CFF in the nearest gap between the metal4 drops of the capacitors above | the same, when CP and CFF would otherwise go east of every capacitor |
| the reference lowered by 1 um under the capacitors | a short second stage, where the columns into the reference's first channel reach a capacitor's metal3 clearance |
| the reference moved east by 1 to 8 column pitches | a reference column under the metal4 drop of a capacitor's top plate |

`studies/layout_variants/README.md` records which variant each of 400 sizings drawn from the relaxed
block's grid takes, and the guard-ring, DRC and LVS checks of one sizing of each kind.

`tests/test_layout_cells.py` builds both blocks' scripts from their sizings and checks the cell name,
every device at its size, the matched rows, the guard rings (in the plan and with
`ansatz-sizer check-guard-ring` on Magic's GDS), the inputs and the aspect ratio. It takes the
committed `designs/relaxed_ota/sizing.toml`, and its variant tests start from
`tests/cases/layout/relaxed_ota_provisional.toml`, a copy of the provisional sizing in
`studies/relaxed_vcm/provisional/`.

### Layout of the relaxed OTA

`make run` and `make views` lay out `relaxed_ota` from `designs/relaxed_ota/sizing.toml` with the same
step, and `signoff/relaxed_ota.toml` names its GDS, LEF and RC extraction. The committed sizing takes
placement variant 10 of 672 (the reference moved 1 um down and 1.5 um east) at 103.155 um by
72.010 um (LEF), an aspect ratio of 1.43 and 7428 um2. In the sign-off run on the tree of 84560f2
(section "Figures after extraction") Magic and KLayout found no DRC violation, netgen matched every device and port, and the
LEF check passed. `ansatz-sizer check-guard-ring --requirement requirements/second_integrator.toml`
finds the pair and its tail in the n-tap ring on vdd and the mirror in the p-tap ring on vss, and
`make test` runs it on both cells. The wiring of the first relaxed layout (48dca22), measured with
`ansatz-sizer wiring` on its extracted netlist, is the allowance of `requirements/second_integrator.toml`.

The provisional relaxed sizing gives the cell below (commit de980d0, 25 December 2026). The checks
were run with `signoff run --only drc,lvs,pex,lef` on a draft configuration of the cell with
`signoff/relaxed_ota.limits.toml`, from a scratch folder whose `signoff/pending` has no
`relaxed_ota` rows, because the rows there name no check of a configuration.

| Figure | Value | Run |
|---|---|---|
| size (LEF) | 101.655 um by 71.010 um, aspect ratio 1.43 | `ansatz-sizer layout --sizing studies/relaxed_vcm/provisional/sizing.toml` |
| area | 7218.5 um2 | signoff lvs |
| guard rings | pass | `ansatz-sizer check-guard-ring --cell relaxed_ota --gds build/relaxed_ota/relaxed_ota.gds` |
| DRC, Magic and KLayout | no violation | signoff drc |
| LVS | 224 devices and 7 ports match | signoff lvs |
| wiring | 581 fF and 15445 resistors | signoff pex |
| wiring allowance, fF | x 32.7, x to vout 27.7, mir 25.7, tail 48.7, vout 46.4 | `ansatz-sizer wiring` on the netlist of `signoff extract` |

`ansatz-sizer check-guard-ring` (`ansatz_sizer/guard_ring.py`) reads the GDS with the KLayout
module, extracts the devices, finds the input pair from the vinp and vinn labels, and checks that
every first-stage device lies inside a closed ring of the right tap (n-tap on vdd for the pfets,
p-tap on vss for the mirror), with contacts on every side and no stretch of more than 5 um without
one, and with closed local-interconnect and metal1 loops that reach the supply. It exits 2 when the
file, the cell or a label is missing. `tests/test_guard_ring.py` runs it on small layouts that
`tests/cases/guard_ring/draw_rings.py` draws at test time, and `make test` runs it on the block
after sign-off.

### Planted layout faults

Each fault is a `[[fault]]` entry of `signoff/integrator_ota.toml` whose patch in `tests/faults/`
is applied to a copy, which `make views` rebuilds from the committed sizing with the package in
that copy. The figures come from the sign-off run of the section "Figures", which ran every entry
once on its own, at the 23 corners.

| Entry | Patch | Check | Clean block | With the fault |
|---|---|---|---|---|
| stage2_input_output_short | a via2 where the x column crosses the first output unit's drain bar | spec:gain | 61.07 dB at sf, -40 C, 1.35 V | -56.90 dB at sf, -40 C, 1.65 V, every corner under -22.6 dB |
| stage2_input_output_short_lvs | the same | lvs | match | x and vout one net, the MIM's plates counted short |
| opened_tail | no via stacks from the tail column down to the pair's rails | lvs | match | the pair's sources and wells on a net of their own |
| opened_tail_supply | the same | spec:supply_current_floor | 132.37 uA, the least | 11.25 uA at ss, -40 C, 1.35 V |
| cut_spacing | a second via1 0.05 um from a strap via | drc | clean | KLayout via.2 (0.17 um via spacing) at 1 um, 65.2 um |
| doubled_miller_cap | CC doubled in the netlist and layout generators | spec:unity_gain_bandwidth | 22.35 MHz at fs, 125 C, 1.35 V, MIM high | 11.80 MHz at the same corner |

The doubled capacitor halves the unity-gain bandwidth, as gm1/(2 pi Cc) predicts, and the shorted
second stage leaves the amplifier with less than unity gain.

### Crossing corners

The locked corners never set `cap`, so sign-off would simulate the MIM capacitors at typical only.
`studies/crossings/crossings.py` runs the shortest testbench (supply, the operating point alone) and
the ac and loop testbenches at ss, ff, sf and fs, -40 C and 125 C, 1.35 V and 1.65 V, with the MIM
at typical, high (+12.6%) and low (-11.8%), on the extracted netlist and on the schematic. Its run
on commit 7485a08 (the one-row layout and the earlier sizing) found no crossing that missed a row
(`studies/crossings/README.md`), and the least margins were the unity-gain frequency at fs, 125 C,
1.35 V with the MIM high and the phase margin at ss, 125 C, 1.65 V with the MIM low.

On the block resized for the finger model, before the sizer knew of the MIM corners, the first of
those crossings gave 19.97 MHz after extraction, below the row, from the extracted ac deck of the
sign-off run at fs, 125 C, 1.35 V with the kit's high MIM parameter file in place of the nominal
one. The sizer now predicts the unity-gain frequency and both slew rates with the Miller capacitor
at its high corner and the phase margin with it at its low corner, at every corner, and
`signoff/integrator_ota.toml` keeps both crossings as corners of its own (`fs_hot_low_cap_high` and
`ss_hot_high_cap_low`), so every row is signed off there as well. The study itself was not run
again on this block.

The study takes the cell's configuration, and its run on the relaxed OTA's sizing of 779a5a0
(`.venv/bin/python studies/crossings/crossings.py --config signoff/relaxed_ota.toml -j 6`, commit
82879b7, recorded in `studies/crossings/recorded_relaxed_ota.txt`, with the loop bench of that time,
vinp on a quiet reference) also ran the slew bench at the 48 crossings. It was not run on the
present sizing, which the sign-off judges at the two crossings of its configuration. No crossing missed a row of the relaxed limits on either netlist. The least margins after
extraction were 11.57 MHz of UGBW at ss, 125 C, 1.35 V and 8.53 V/us of falling slew at sf, 125 C,
1.35 V, both with the MIM high, and 56.62 deg of phase margin at ss, 125 C, 1.65 V with the MIM low.
The run's own check against `signoff sim` found one slew rate 0.64 % apart, past its 0.02 V/us
(`studies/crossings/README.md`).

## Figures

The worst corner of each row after RC extraction comes from the sign-off run of `.ci/run` on a
clean clone of commit 601dbb9 (`make test` with `JOBS=4`), at the 21 locked corners and the two MIM
crossings. Input noise is not in that run, because ngspice has no
noise analysis under KLU and the noise testbench did not yet switch back to the sparse solver. Its
figure comes from `signoff sim signoff/integrator_ota.toml noise` on the same extraction after that
fix. The schematic figures of the binding and step rows come from `ansatz-sizer verify`
(`designs/integrator_ota/verification.md`, the 21 locked corners with the MIM at nom), those of
noise, PSRR and vcm settling from `signoff sim signoff/integrator_ota.toml noise psrr vcm_load
--schematic` at all 23 corners, and the predictions from `designs/integrator_ota/prediction.md`,
which takes the MIM high for the bandwidth and slew and low for the phase margin. The extracted phase
margin is from `signoff run signoff/integrator_ota.toml -j 4` on the tree of 06b4892, whose loop bench
drives vinp from the block's own vcm pin; every other extracted figure of that run equals the one in
the table. The schematic phase margin and the shift table below were taken with vinp on a quiet
reference; the predicted one is the lesser of both loops, here the quiet one.

| Row | Limit | Predicted worst | Worst, schematic | Worst, extracted |
|---|---|---|---|---|
| gain | 60 dB or more | 61.1 dB (sf, -40 C, 1.35 V) | 61.1 dB (sf, -40 C, 1.35 V) | 61.1 dB (sf, -40 C, 1.35 V) |
| unity-gain bandwidth | 20 MHz or more | 22.4 MHz (fs, 125 C, 1.35 V, MIM high) | 26.5 MHz (fs, 125 C, 1.35 V) | 22.3 MHz (fs, 125 C, 1.35 V, MIM high) |
| phase margin | 55 deg or more | 56.3 deg (ss, 125 C, 1.65 V, MIM low) | 63.8 deg (ss, 125 C, 1.65 V) | 58.2 deg (ss, 125 C, 1.65 V, MIM low) |
| slew rate, rise | 8 V/us or more | 21.0 V/us (fs, 125 C, 1.35 V, MIM high) | 18.9 V/us (ss, 125 C, 1.35 V) | 16.5 V/us (fs, 125 C, 1.35 V, MIM high) |
| slew rate, fall | 8 V/us or more | 21.0 V/us (fs, 125 C, 1.35 V, MIM high) | 21.0 V/us (ss, 125 C, 1.35 V) | 18.5 V/us (fs, 125 C, 1.35 V, MIM high) |
| supply current | 150 uA or less | 141.7 uA (fs, 125 C, 1.65 V) | 141.6 uA (fs, 125 C, 1.65 V) | 141.9 uA (fs, 125 C, 1.65 V) |
| input offset, 3 sigma | 8 mV or less | 17.3 mV (fs, -40 C, 1.35 V) | 15.0 mV (fs, -40 C, 1.65 V) | 19.3 mV (fs, -40 C, 1.35 V) |
| input noise at 10 kHz (stretch) | 50 nV/rtHz or less | not predicted | 670 nV/rtHz (ss, 125 C, 1.65 V, MIM low) | 669 nV/rtHz (ss, 125 C, 1.65 V, MIM low) |
| PSRR at 10 kHz (stretch) | 60 dB or more | not predicted | 25.1 dB (fs, 125 C, 1.35 V, MIM high) | 24.9 dB (fs, 125 C, 1.35 V, MIM high) |
| area (stretch) | 15000 um2 or less | not predicted | not applicable | 12870 um2 |
| modulator SQNDR (stretch) | 92 dB or more | not predicted | not run | 94.3 dB (ff, -40 C, 1.65 V) |
| gain at vcm - 0.1 V (project) | 60 dB or more | 54.8 dB (sf, -40 C, 1.35 V) | 55.0 dB (sf, -40 C, 1.35 V) | 54.9 dB (sf, -40 C, 1.35 V) |
| gain at vcm + 0.1 V (project) | 60 dB or more | 61.3 dB (fs, 125 C, 1.35 V) | 61.3 dB (fs, 125 C, 1.35 V) | 61.0 dB (fs, 125 C, 1.35 V, MIM high) |
| supply floor (project) | 122.4 uA or more | not predicted | 131.9 uA, the least | 132.4 uA, the least (ss, -40 C, 1.35 V) |
| vcm settling (project) | 10 uV or less | not predicted | 514 uV (ss, 125 C, 1.65 V, MIM low) | 2542 uV (ss, 125 C, 1.35 V) |

The modulator SQNDR row is the least over the model's amplitude set since commit 601dbb9, so it
reads lower than the single-amplitude 97.4 dB of the run before. The schematic offset column is
the larger magnitude of the mean plus and minus 3 sigma of 30 copies; sign-off judges its own 30
seeded samples against the maximum alone. The two sample sets differ, so their offsets differ by
more than the layout does: with mismatch off, the extracted block's offset at fs, -40 C, 1.35 V is
0.15 mV against 0.10 mV on the schematic.

The shift of each binding row from the schematic to the extracted layout at the row's worst
schematic corner is below, written by `python3 studies/layout_shift/shift.py --values
build/signoff/integrator_ota/spec/values.csv` from `designs/integrator_ota/verification.md` and the
values of the same sign-off run. Offset is left out, because its two figures come from different
sample sets.

| Row | Worst corner, schematic | Schematic | Extracted there | Shift | Worst, extracted |
|---|---|---|---|---|---|
| gain | sf_cold_low | 61.10 dB | 61.07 dB | -0.03 dB | 61.07 dB (sf_cold_low) |
| gain_at_step_low | sf_cold_low | 54.96 dB | 54.92 dB | -0.04 dB | 54.92 dB (sf_cold_low) |
| gain_at_step_high | fs_hot_low | 61.26 dB | 61.04 dB | -0.22 dB | 61.04 dB (fs_hot_low_cap_high) |
| unity_gain_bandwidth | fs_hot_low | 26.47 MHz | 24.65 MHz | -1.82 MHz | 22.35 MHz (fs_hot_low_cap_high) |
| phase_margin | ss_hot_high | 63.76 deg | 61.34 deg | -2.42 deg | 58.48 deg (ss_hot_high_cap_low) |
| slew_rise | ss_hot_low | 18.86 V/us | 17.12 V/us | -1.74 V/us | 16.46 V/us (fs_hot_low_cap_high) |
| slew_fall | ss_hot_low | 20.97 V/us | 19.82 V/us | -1.15 V/us | 18.46 V/us (fs_hot_low_cap_high) |
| supply_current | fs_hot_high | 141.60 uA | 141.93 uA | +0.33 uA | 141.93 uA (fs_hot_high) |

The gain moves by 0.03 dB from schematic to layout, against 0.70 dB before the netlist was written
finger by finger, because most of that shift was the nf form and not the layout. The area after
extraction is 12,870 um2 against the 15,000 um2 stretch row, and the cell's aspect ratio is 1.73.

Every binding row but input offset is met after extraction, at the 21 locked corners and at both MIM
crossings. The sizer spent its supply, offset and phase-margin margins and kept those on gain,
bandwidth and slew. Offset is given up after the project's step rows, because no candidate of the
grid meets it with the other binding rows even with every margin spent, and the modulator takes the
first integrator's offset as a DC term. The compensation study (`studies/compensation/README.md`) finds no
nulling device whose Rz gm6 stays in its window at every corner, and on a grid that buys offset with
current and the mirror's length the best predicted phase margin is 54.6 deg at 8 mV of offset with
the supply at 147 uA, so the plain Miller capacitor stays and offset stays given up.

Two stretch rows still miss, input noise and PSRR, and the modulator SQNDR row is met at every corner
after extraction. The reference R4's own noise is above the 287 nV/rtHz of the unbuffered diode it
replaced; nearly all of it is the pin's own noise, and the level's sink MLS and its diode M11 give
over half of it. The project row vcm settling misses by a factor of 40 to 250 after extraction,
and the matched layout makes it worse than the one-row layout did (224.8 uV to 694.1 uV).
`doc/design_review.rst`, section "Runs after the review of R4", gives what limits it, and the row
stays pending with its three attempts.

## Set-up

You need the sky130A PDK under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout, xschem and the sign-off
command `signoff`. The project's sign-off is `signoff run signoff/integrator_ota.toml`, and that of
the relaxed OTA `signoff run signoff/relaxed_ota.toml`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that fails
is listed in `signoff/pending`.

Two commands cover the work:

    make          # runs the modulator study, sweeps the tables, sizes from the default requirement,
                  # builds netlist and layout
    make test     # runs the tests, the short verification, the whole sign-off, the datasheet against
                  # the committed one, the model, guard-ring and modulator checks

`make model` runs only the modulator studies of both integrators and records the second
integrator's figures (section "Second integrator" above).

`make` creates two virtual environments, `.venv` for the project on `python3` and `.venv-hdl21` for
the Hdl21 netlister, and runs `ansatz-sizer run`. hdl21 7.0.0 installs on Python 3.10 to 3.12 only,
so `.venv-hdl21` is built on the first of `python3.12`, `python3.11` and `python3.10` that runs, and
`make` stops with a message naming those versions when none does (`make HDL21_PYTHON=...` chooses
one). `make test` prints the pending list at the end whether or
not a step failed. `.ci/run` installs what CI needs and calls `make test`.

## Flow

| Step | Command | Writes |
|---|---|---|
| modulator study | `ansatz-sizer model` | `designs/integrator_ota/least_opamp.toml`, plots in `build/model/` |
| second integrator's study | `ansatz-sizer model --integrator second [-j 2]` | `designs/relaxed_ota/least_opamp.toml`, plots in `build/model/relaxed_ota/` |
| second integrator's figures | `make model` (after both searches) | `studies/second_integrator/recorded.txt` |
| XSPICE loop | `ansatz-sizer xspice` | `build/model/xspice_loop.sp`, the loop against the model and the vcm resistance study, plots in `build/model/` |
| lookup tables | `ansatz-sizer lut` | `build/lut/PROCESS_TEMP.npz` |
| sizing | `ansatz-sizer size [--least FILE]` | `designs/integrator_ota/sizing.toml`, `prediction.md` |
| verification | `ansatz-sizer verify` | `designs/integrator_ota/verification.md`, the floor row |
| prediction test | `ansatz-sizer check-prediction` | nothing; exits non-zero on a miss |
| netlist | `ansatz-sizer netlist` | `build/integrator_ota/integrator_ota.spice`, `bias.spice`, `netlist_report.txt` |
| symbol | `ansatz-sizer symbol [--out FILE]` | `build/integrator_ota/integrator_ota.sym` |
| layout | `ansatz-sizer layout` | `build/integrator_ota/layout.tcl`, `.mag`, `.gds`, `.lef` |
| guard-ring check | `ansatz-sizer check-guard-ring` | nothing; exits non-zero when a first-stage device lacks its ring |
| wiring | `ansatz-sizer wiring [NETLIST]` | nothing; prints the `[wiring]` table of the extracted netlist |
| every step | `ansatz-sizer run` | least figures, tables, sizing and every view above |
| sign-off | `signoff run signoff/integrator_ota.toml` | `build/signoff/integrator_ota/report.json` |
| relaxed OTA's sign-off | `signoff run signoff/relaxed_ota.toml` | `build/signoff/relaxed_ota/report.json` |
| modulator check | `ansatz-sizer check-modulator` | nothing; exits non-zero on a miss |
| model source | `ansatz-sizer model-source --requirement FILE` | `designs/CELL/CELL.va` of a cell other than the default requirement's |
| model cards | `ansatz-sizer model-cards [--requirement FILE] [--report FILE]` | `build/behavioural/integrator_ota.osdi`, `build/behavioural/cards/CORNER.lib` |
| model check | `ansatz-sizer check-model [--requirement FILE] [--report FILE]` | the cards, `build/behavioural/check.md`; exits non-zero on a miss |
| datasheet | `ansatz-sizer datasheet [--requirement FILE] [--report FILE] [--out FILE]` | `designs/integrator_ota/datasheet.md`, plots in `build/datasheet/` |

`ansatz-sizer run --from-sizing` builds the netlist, symbol and layout from the sizing file as it is.
After a change to the sizer or the requirement, run `ansatz-sizer verify`, then `ansatz-sizer run`,
and commit the least figures, the sizing, its reports and the LEF. CI checks that the model and the
sizer write the committed least figures, sizing and prediction report again.

`run`, `size`, `lut` and `verify` take `-j N`, the number of ngspice runs they start at a time,
each on one thread. `model` takes `-j N` too, but never runs more than two processes. The default is the machine's core count, so give two flows on one machine a
share each. `make` passes `JOBS` (`make JOBS=4`).

The LEF and the xschem symbol are hand-over views, so copies are committed as
`designs/integrator_ota/integrator_ota.lef` and `integrator_ota.sym`. Sign-off fails when either
view just built differs from its copy.

The netlist is written by Hdl21 with sky130-hdl21 in `.venv-hdl21`. Where that step fails, the same
netlist is written as plain SPICE, and `netlist_report.txt` names the path that ran.

Every project ngspice run goes through `ansatz_sizer/spice.py`, which writes the PDK's
`.spiceinit` lines into each run folder. Without `set ngbehavior=hsa` a multi-finger device
carries the wrong current.

## Hand-over views

### Symbol

`designs/integrator_ota/integrator_ota.sym` is the block's xschem symbol. `ansatz-sizer symbol`
writes it from the port list in `ansatz_sizer/topology.py`, and the file says so in its header, so
change the generator and not the file. The pins are stored in the subcircuit's port order, and the
symbol is of type `primitive` with `format="@name @pinlist @symname"` and `template="name=x1"`.
xschem therefore writes one instance line, such as `x1 vinp vinn vout vcm ibias vdd vss integrator_ota`,
and no empty `.subckt` of its own that would hide the block's netlist.

| Pin | Direction | Side |
|---|---|---|
| vinp, vinn | in | west |
| ibias | in | west, below the inputs |
| vout, vcm | out | east |
| vdd | inout | north |
| vss | inout | south |

To place the block in your own xschem testbench:

1. Add the symbol's folder to the library path in your `xschemrc`:
   `append XSCHEM_LIBRARY_PATH :/path/to/ansatz-sizer/designs/integrator_ota`.
2. Place `integrator_ota.sym`. The instance name must begin with `x`.
3. Put the kit models and the block's netlists into the netlist with a code block
   (`code_shown.sym`), for example
   `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`,
   `.include /path/to/ansatz-sizer/build/integrator_ota/integrator_ota.spice` and
   `.include /path/to/ansatz-sizer/build/integrator_ota/bias.spice`. Both netlists are written by
   `make` or `ansatz-sizer netlist`. `bias.spice` sets `ibias`, `cload` and `tclock`.
4. Draw IBIAS out of the `ibias` pin to ground with a current source of `{ibias}` (2.5 uA), the
   value of `bias.spice`, because the pin is the drain of the M8 diode. Connect vss to ground and
   vdd to a source of 1.35 V to 1.65 V, and drive vinp from the `vcm` pin.
5. Run ngspice in a folder that holds the kit's `.spiceinit` (`set ngbehavior=hsa`), as every run of
   the project does.

`tests/cases/symbol/unity_ugf.sch` is such a testbench. It holds the supply, the bias source, a 2 pF
load, vinp on the `vcm` pin through a 0 V source and the loop bench's Middlebrook injection at the
output, with the same control block. Its
`xschemrc` adds xschem's own devices and the folder named by `INTEGRATOR_OTA_SYMBOLS` to the library
path. The schematic names no file, because the check puts the corner's `.lib`, `.temp` and
`.param vdd` lines and both includes in front of xschem's netlist. `ansatz_sizer.symbol.check`
netlists it with `xschem -n -s -q -x -r --no_x` and an empty `HOME`, checks that the instance line
lists the ports in order, runs it at typical beside the loop bench and requires the unity-gain
frequency of the loop gain within 2% and the phase margin within 2 deg of the loop bench's. The phase is compared
because a copy of the symbol with vinp and vinn exchanged keeps the crossing and turns the phase by
180 deg. In the run of `tests/test_symbol.py` on the sizing of 06b4892 both gave 29.03 MHz and
64.36 deg. The copies with vinp and vinn, or vout and vcm, exchanged fail, the first on its
instance line and phase margin, the second on its instance line and a loop that never crosses unity.

### Verilog-A model

`designs/integrator_ota/integrator_ota.va` is a behavioural model of the block, the module
`integrator_ota_va` with the block's seven pins in the same order. The differential input, plus
the offset, passes a first-order all-pass and then a transconductance that is limited to the slew
current of each direction. The all-pass is a pole and a right-half-plane zero at the same frequency,
so it adds phase and no magnitude, much as the zero of the plain Miller capacitor does. The current
drives the dominant-pole node, which is clamped to the output range, and an output stage of 1 Ohm
follows that node, sourcing from vdd and sinking into vss. The `vcm` pin is a level behind a
resistance, `ibias` is a resistive load to vdd, and the quiescent current flows from vdd to vss.

| Parameter | Meaning | Taken from |
|---|---|---|
| `gain_db` | DC gain | gain |
| `pole1` | dominant pole in Hz, placed so that the gain crosses unity at the measured frequency | unity_gain_bandwidth |
| `pole2` | pole and zero of the all-pass in Hz, placed for the measured phase margin | phase_margin |
| `slew_rise`, `slew_fall` | slew rates in V/s | slew_rise, slew_fall |
| `vos` | input offset in V | input_offset: the mean of the 30 samples, or the 3-sigma end of greater magnitude on the offset row's own card |
| `idd` | supply current less the bias current, in A | supply_current |
| `cin` | capacitance of each input to vss | `benches/model_pins.sp`: vinp at 1 MHz in the open-loop ac testbench |
| `vcm_level`, `rcm` | level and resistance of the vcm pin | `benches/model_pins.sp`: operating point and 10 kHz |
| `vbias`, `rbias` | the ibias pin as vdd less `vbias` behind `rbias` | `benches/model_pins.sp`: the pin at IBIAS and at 1.1 IBIAS |
| `headroom_low`, `headroom_high` | output range, from vss and from vdd, in V | `benches/model_range.sp`: an inverting stage of gain -1, where its input error has moved 1 mV from its value at vcm |

`ansatz-sizer model-cards` compiles the model with OpenVAF into `build/behavioural/integrator_ota.osdi`,
which is never committed, and writes a card `build/behavioural/cards/CORNER.lib` for typical and for
the worst corner of each row above. The worst is sign-off's own, the value nearest the row's limit,
so the offset's is its greatest 3-sigma end and not the end of greatest magnitude. It reads the sign-off report
`build/signoff/integrator_ota/report.json` (`--report FILE` for another one), the values table
`spec/values.csv` beside it and the extracted netlist that the report's pex check names, and it runs
`benches/model_pins.sp` and `benches/model_range.sp` on that netlist at each card's corner. It stops
before it simulates when the values table's worst figures are not the report's, or when
`build/integrator_ota/bias.spice` is not the one sign-off ran with. A card holds a `.model` named after
the sign-off run, `integrator_ota_DIGEST_CORNER`, where DIGEST is the first 8 hex digits of the
report's SHA-256, and a subcircuit `integrator_ota` with the block's ports around it. The card's
header names the report, its verdict and the time it was written, and lists the figures.

To use the model in your own ngspice testbench, load the compiled model, include a card, and place
the subcircuit as you would place the block:

    .control
    pre_osdi /path/to/ansatz-sizer/build/behavioural/integrator_ota.osdi
    .endc
    .include /path/to/ansatz-sizer/build/behavioural/cards/typical.lib
    vdd vdd 0 1.5
    ib ibias 0 2.5u
    xota vinp vinn vout vcm ibias vdd 0 integrator_ota

The `pre_` prefix makes ngspice load the model before it reads the circuit, and the line can stand in
the testbench's own `.control` section. No kit model and no `.spiceinit` is needed. Run at the
supply that the card's header gives, because the figures were measured there. Every card defines
the same subcircuit, so to use two corners in one testbench, place the models directly with OSDI
device lines, whose names must begin with `n` (`nota1 vinp vinn vout vcm ibias vdd 0
integrator_ota_47f9191c_typical`). The bias source is optional for the model, but the block needs it,
and the model's supply current includes it.

The model does not carry:

- noise: it has no noise sources,
- PSRR: neither the output nor `vcm` follows vdd, except that the top of the output range moves with it,
- the settling of the common-mode reference (the vcm_settling row): `vcm` is a fixed level behind a
  resistance, so the pin recovers from a shared charge through that resistance alone,
- the fall of the gain towards the ends of the output range (the rows gain_at_step_low and
  gain_at_step_high), the input common-mode range, temperature, and the dependence of every figure on
  the bias current.

`ansatz-sizer check-model` writes the cards as `model-cards` does, then runs the project's own ac, loop,
slew, supply and offset testbenches, with their text unchanged and the typical card in place of the
block's netlist, and compares each figure with the extracted block's figure at typical in the same
sign-off run. It also requires the model's own unity-gain frequency within 1% of its `gain_db` times
`pole1`. It runs one switched-capacitor integration step, `benches/sc_step.sp` (0.6 V sampled on
1 pF, moved into 3.33 pF, at the sizing's clock), on the model and on the extracted netlist at
typical, and reports the output at the end of each half period without judging it. It writes
`build/behavioural/check.md`, exits with 1 on a figure out of its tolerance and with 2 when it cannot
run. `make test` runs it after sign-off.

| Figure | Tolerance |
|---|---|
| gain | 1 dB |
| unity-gain frequency | 10% |
| phase margin | 5 deg |
| slew rate, rise and fall | 10% each |
| supply current | 2% |
| offset, against the model's own `vos` | 0.1 mV |

Run against the sign-off report of a clean clone at commit 601dbb9 (run signoff-47f9191c, verdict
OPEN, with the model and code of this change and `-j 2`, in 3 min 10 s of wall time), the check
printed:

| Figure | Block, extracted | Model | Difference |
|---|---|---|---|
| gain | 64.40 dB | 64.40 dB | 0.000 dB |
| unity-gain frequency | 28.75 MHz | 28.75 MHz | +0.01% |
| phase margin | 63.25 deg | 63.22 deg | -0.03 deg |
| slew rate, rise | 18.71 V/us | 18.68 V/us | -0.12% |
| slew rate, fall | 22.09 V/us | 21.99 V/us | -0.46% |
| supply current | 135.07 uA | 135.07 uA | 0.00% |
| offset, against `vos` = 1.106 mV | | 1.105 mV | -0.001 mV |

| SC step at typical | Block, extracted | Model |
|---|---|---|
| output at the end of phase 1 | 0.55521 V | 0.55621 V |
| output at the end of phase 2 | 0.73518 V | 0.73639 V |
| step | 179.97 mV | 180.18 mV |

The outputs differ by about 1 mV before the step, because the typical card carries the mean offset of
sign-off's 30 mismatch samples (1.106 mV) and the extracted netlist runs without mismatch. The cards
of that run were chosen for typical, sf_cold_low (gain), fs_hot_low_cap_high (unity-gain frequency
and both slew rates), ss_hot_high_cap_low (phase margin), fs_hot_high (supply current) and
fs_cold_low (offset, 19.27 mV). `tests/test_behavioural.py` checks the judging just inside and just
past every tolerance, the choice of each worst corner, the inputs that must fail, and the hand checks
on the model itself, on an excerpt of the same run in `tests/fixtures/signoff_run/`.

### Datasheet

`designs/integrator_ota/datasheet.md` is written by `ansatz-sizer datasheet` from the sign-off run in
`build/signoff/integrator_ota/` (`report.json`, `spec/values.csv` and `spec/table.md`), the sizing,
the prediction and verification reports, the modulator study's least figures, the LEF and
`signoff/pending`. Run `make datasheet` after `signoff run signoff/integrator_ota.toml` and commit
the file. Its first lines name the commit that last changed the block's sources
(`designs/integrator_ota/` except the datasheet, `benches/`, the two sign-off files, the topology,
the netlister and the layout generator) and a digest of the figures as printed. Commit the
datasheet after the change it describes, because a datasheet written before that commit names the
commit before it.

The command refuses a run whose inputs differ from the checkout's files, a values table with a
missing, unknown or garbled line, and a table or report that disagrees with the values table. Every
figure is printed to five significant digits, as sign-off's table prints it. `make test` writes the
datasheet again into `build/datasheet/` from its own sign-off run and compares it with the committed
file (`--against`). Every word must be the same and every figure must agree within 1% or 0.05 in
its printed unit, whichever is larger. Two sign-off runs of the same sources do not give the same
bytes, because Magic names the extracted nodes differently from run to run. The CI run of 72fdafe
and the run the committed file came from differ by up to 0.085 mV in the offset's 3-sigma ends and
by 0.002 MHz in the worst unity-gain frequency.

The command also runs the testbenches on the run's extracted netlist and draws four plots into
`build/datasheet/`: open-loop gain and phase at typical and at the worst phase-margin corner, the
unity-feedback step at typical and at the worst slew corner, the offset of the 30 mismatch samples at
the worst offset corner (seeds 1 to 30, as sign-off draws them), and input-referred noise from 10 Hz
to 100 MHz at typical. Each plot names the netlist, the commit and the run. The command fails when the
unity-gain frequency read from the Bode data differs from the table's typical value by more than 2%,
when a slew rate of the step runs or the noise at 10 kHz differs from the table by more than 1%, or
when the samples' 3-sigma ends differ from the table's by more than 0.01 mV. `--no-plots` writes the
text alone.

The model and the datasheet of the relaxed OTA are built by the same steps with `--requirement
requirements/second_integrator.toml` (section "Hand-over views of the relaxed OTA" below).

## Another requirement

Every step takes `--requirement FILE`. The load, the clock, the band, the tone and the margins all
come from that file: the model runs its loop, the sizer writes `cload_pf` and `clock_mhz` into the
sizing, the netlist passes the clock to the `vcm_load` bench as `tclock`, and `verify` sizes from the
file it is given and names it, with its load and clock, at the top of its report. The files of the
default requirement are the committed ones in `designs/integrator_ota/`. Any other requirement writes
into `build/requirements/NAME/`, where NAME is the file's stem:

    .venv/bin/ansatz-sizer model --requirement my_chip.toml
    .venv/bin/ansatz-sizer size --requirement my_chip.toml -j 4
    .venv/bin/ansatz-sizer verify --requirement my_chip.toml -j 4

Each step reads the whole requirement before it simulates or writes (kit, load, clock, band, tone,
amplitude set, margins and grid), and a bad field stops it with a message that names the field. Each
writes its outputs under `build/` first and moves them into place only after it has succeeded, so a
run that fails leaves the committed files as they were. Note that `verify` raises the margins of a
missed row in the requirement file itself, so run it on a copy you are willing to have changed.

The sizer's candidate grid is part of the requirement. Its `[grid]` table gives the bias row, the
Miller units as `[side_um, units]` pairs, and the lengths and finger counts of each device group.
Every length must be at least the kit's least for its device, 0.35 um for pfet_01v8_lvt and 0.15 um
for nfet_01v8_lvt (the smallest `lmin` of the model bins), and every key must be present. The cell
of `[block]` names the design folder `designs/CELL/`, the build folder `build/CELL/`, the
subcircuit, the layout cell and the LEF, so it must be a plain identifier (letters, digits and
underscores, not starting with a digit). It must also be the cell that serves the integrator the
requirement searches, `integrator_ota` for the first and `relaxed_ota` for the second. A requirement
kept in `requirements/` writes into `designs/CELL/`. The steps `symbol`, `check-guard-ring`,
`datasheet`, `model-source`, `model-cards` and `check-model` take the cell of the default requirement
unless `--requirement` names another. The model and the datasheet of the default requirement's cell
are built in `build/behavioural/` and `build/datasheet/`, and those of any other cell in a folder of
its own inside them (`build/behavioural/relaxed_ota/`, `build/datasheet/relaxed_ota/`).
`requirements/second_integrator.toml` sizes the relaxed OTA (section "Relaxed OTA" below). A
requirement's cell must have its locked limits and its sign-off configuration in `signoff/`, because
the project's own rows and the benches are read from there.

`tests/cases/requirements/second_clock.toml` is such a requirement: a 3.072 MHz clock, a 6 kHz
band and a 1.5 pF load. The 2 kHz tone falls between bins there and runs at 2.0625 kHz (bin 11).
`tests/test_second_requirement.py` runs it through `model` and `size` on the committed tables. Run
once outside CI on a copy of that file at commit 601dbb9, `ansatz-sizer model` gave least figures
of 37.0 dB, 1.194 V/us and 10.05 MHz (92.10 dB least over the set), all below the specification,
and `ansatz-sizer verify --requirement build/second/second_clock.toml -j 4` took 17 min of wall
time and gave these worst figures on the schematic at the 21 corners:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| gain | 60 dB or more | 61.76 dB | sf_cold_low |
| gain at vcm - 0.1 V | 60 dB or more | 51.09 dB, missed | sf_cold_low |
| gain at vcm + 0.1 V | 60 dB or more | 64.24 dB | fs_hot_low |
| unity-gain bandwidth | 20 MHz or more | 26.51 MHz | fs_hot_low |
| phase margin | 55 deg or more | 64.33 deg | ss_hot_high |
| slew rate, rise and fall | 8 V/us or more | 21.21 V/us, 21.46 V/us | ss_hot_low |
| supply current | 150 uA or less | 142.57 uA | fs_hot_high |
| input offset, 3 sigma | 8 mV or less | 11.05 mV, missed | fs_cold_low |

The two misses are the same rows that the default requirement's sizing misses (`signoff/pending`),
for the same reasons. The second round found the sizing unchanged, because both rows were given up
by the sizer and no margin is left to raise. The `vcm_load` bench is not part of `verify`, so it was
not run at 3.072 MHz.

## Relaxed OTA

The second integrator's op-amp, `relaxed_ota`, is the same two-stage Miller amplifier as the first
block, with the same ports, devices and 21 corners. It is sized by the same flow from
`requirements/second_integrator.toml` to the locked limits of `signoff/relaxed_ota.limits.toml`
(50 dB, 10 MHz and 4 V/us into 1 pF, 55 deg, 50 uA and 15 mV at 3 sigma). Its own rows and benches
are in `signoff/relaxed_ota.toml`, and its testbenches in `benches/relaxed_ota/`. These are the first
block's decks with the cell's name, which `tests/test_verify.py` checks line by line, plus the
settling bench of this block. The same layout step draws it (section "Layout of the relaxed OTA"
below), and `make test` signs it off after RC extraction beside the first block.

### Common mode

The block carries its own common-mode reference on its `vcm` pin, a smaller copy of the first
block's, and does not take the first integrator's pin. The choice was made on three grounds, which
`studies/relaxed_vcm/README.md` sets out with its runs. The own reference's settling figure below is
on the sizing of 779a5a0, and the other figures are on the study's provisional sizing, which has the
same reference.

| Ground | First block's pin, shared | Own reference |
|---|---|---|
| vcm error under the sampling charge, schematic, 21 corners | 308 to 2065 uV, with both integrators' charge | 4.7 to 124 uV, with the second integrator's charge |
| first block's own error at ss_hot_low | 354 uV alone, 2065 uV shared (5.8 times) | unchanged |
| level inside this block's input window at every corner | yes, 14.5 mV least margin | yes, 32.7 mV least margin |
| supply current | none | 8.2 to 10.3 uA of the 50 uA |

The first block's reference already misses its own settling row after extraction with one
integrator's charge, so sharing it would add the second integrator's charge to a pin that cannot take
the first's. The current of the own reference is paid for inside the 50 uA, and the sized block still
meets every row.

The row `vcm_settling` of `signoff/relaxed_ota.toml` holds the own reference under the second
integrator's charge (`benches/relaxed_ota/vcm_load_second.sp`): two 0.7 pF capacitors charged
130.5 mV off vcm, one shared on each clock edge at the requirement's clock, and the larger error at
the end of either phase of the third period. Its limit of 300 uV is a tenth of the 3.06 mV at which
the numpy loop's SQNDR falls 1 dB (`studies/relaxed_vcm/tolerance.py`), and the study's README gives
the reasons for the factor. The first block's `benches/vcm_load.sp` and its row are unchanged.

One reviewer with no part in the choice read it against the requirements and the plan, on the
schematic of the sizing of that time (`studies/relaxed_vcm/review/`, `doc/design_review.rst`, section
"Review of the relaxed block's common mode"). Start-up, headroom at the 1.35 V corners, the supply
current and the row's own bench passed. Three of its findings were run again on the sizing of
779a5a0. At sf_cold_low the gain is 36.3 dB at vcm - 0.179 V, inside the 176.3 mV output range that
the loop needs, and the reference's level spreads by 27.9 mV sigma under mismatch there. Both are now
rows of the configuration (`gain_at_swing_low` and `gain_at_swing_high`, `vcm_level_spread`) that miss
after extraction and stand in `signoff/pending`. The third, the diode MLP at -42.1 mV of VDS - VDSAT
at fs_hot_low, is closed without a change, because a diode's VDS is its VGS and the level it sets is
simulated at every corner (`doc/design_review.rst`). With the block's own input pair on its pin, as
in the second integrator, the schematic's settling error reached 322.1 uV at ss_cold_low against the
300 uV row, which the row's bench leaves out (`relaxed_ota:spec:vcm_settling`, which now misses on its
own bench after extraction).

### Running the flow

Size the block and build its views from the top of the repository:

    .venv/bin/ansatz-sizer run --requirement requirements/second_integrator.toml -j 3

This writes `designs/relaxed_ota/least_opamp.toml`, `sizing.toml` and `prediction.md`, and the
netlist, symbol and layout under `build/relaxed_ota/`. `make run` sizes the block again on the tables
of the first block's run and builds the same views, and `tests/test_size.py` checks that the
committed sizing is the sizer's own. Then verify it on the schematic, check the prediction and sign
it off:

    .venv/bin/ansatz-sizer verify --requirement requirements/second_integrator.toml -j 3
    .venv/bin/ansatz-sizer check-prediction --requirement requirements/second_integrator.toml
    signoff run signoff/relaxed_ota.toml -j 8

`verify` writes `designs/relaxed_ota/verification.md` and the supply floor row of
`signoff/relaxed_ota.toml`. Measure the offset factors again whenever the pair or the mirror changes,
because `tests/test_verify.py` refuses factors of another sizing, and size again after it:

    .venv/bin/ansatz-sizer offset-factor --requirement requirements/second_integrator.toml -j 3

### How the sizing was reached

The first sizing (commit 48dca22) was made on the first block's wiring allowance (80, 35, 68, 345 and
95 fF) and spent the supply, offset and phase-margin margins whole. After extraction every binding row
held but the offset, 15.008 mV at fs_cold_low against 15 mV with 14.96 mV predicted, while the phase
margin kept 60.6 deg against 56.3 deg predicted. Three changes to the requirement followed.

* The wiring is the cell's own, 32.5, 30.3, 26.9, 56.6 and 46.2 fF measured with `ansatz-sizer wiring`
  on that layout's extracted netlist and each raised by a fifth.
* The phase margin is spent before the offset margin.
* Margins are spent in halves (`[search] steps = 2`), so the offset keeps half its margin where the
  whole cannot be kept. Without steps, a margin is either kept or spent whole, and the offset always
  landed within 0.5 mV of its limit.

The offset factors then alternated between sizings. Factors measured on a pair of 0.75 um came out
near 0.96 and on a pair of 1 um near 1.02, and each set made the sizer choose the other pair. The
prediction now takes a factor below 1 only for the pair and mirror it was measured on, and at least
1 for every other candidate. With that rule the sizing and its own factors agreed after one more
round.

The loop bench drives vinp from the block's own vcm pin, and the prediction's loop sees that pin
(section "Sizing"), with the allowance `bda_ff` of 32.4 fF on the sink's gate, the 27.0 fF that
`ansatz-sizer wiring` sums on the extracted layout of 779a5a0 raised by a fifth like the other
allowances. The committed sizing is the sizer's own under these rules: a pair of 16 fingers of 2 um
by 1 um, a mirror of 4 fingers of 1 um by 1.5 um, a tail of 9 fingers, M6 of 32 fingers, a Miller
capacitor of 14 um and the level candidate MLN 16 um with MLP of 14 fingers. The supply, phase and
offset margins are spent whole, and the prediction gives 55.05 deg at ss_hot_high against 55 deg.
Its offset factors, measured on that pair and mirror, are 0.941 to 0.948, and sizing again with them
leaves the sizing as it is. The first block's sizing and prediction are unchanged by these rules
(`ansatz-sizer size` with `--out` under `build/`, compared with the committed files), because on its
pin the loop leads and the quiet loop gives the lesser margin.

### Figures after extraction

The full verification ran outside CI, `ansatz-sizer verify --requirement
requirements/second_integrator.toml -j 4` on the tree of f60a107 with the committed sizing
(`designs/relaxed_ota/verification.md`), 21 corners with 30 mismatch samples each, beside another
run of four ngspice jobs. The first round met every row; the verification runs no swing or level
bench. The sign-off column is `signoff run signoff/relaxed_ota.toml -j 8` on the tree of 84560f2
(report SHA-256 99a166c3), with the spec check in 4 min 27 s on 8 cores. It ran the kit's DRC in
Magic and KLayout, netgen LVS, Magic RC extraction of the flattened cell and the benches on the
extracted netlist at the 21 locked corners and the two MIM crossings, with 30 offset seeds a corner.

| Row | Limit | Predicted worst | verify, schematic | signoff, extracted |
|---|---|---|---|---|
| gain | 50 dB or more | 61.06 dB (sf_cold_low) | 61.07 dB (sf_cold_low) | 61.09 dB (sf_cold_low) |
| gain at vcm - 0.1 V | 50 dB or more | 54.94 dB (sf_cold_low) | 55.33 dB (sf_cold_low) | 55.36 dB (sf_cold_low) |
| gain at vcm + 0.1 V | 50 dB or more | 63.13 dB (fs_hot_low) | 63.13 dB (fs_hot_low) | 63.08 dB (fs_hot_low_cap_high) |
| unity-gain bandwidth | 10 MHz or more | 11.41 MHz (ss_hot_low) | 13.94 MHz (ss_hot_low) | 11.90 MHz (fs_hot_low_cap_high) |
| phase margin | 55 deg or more | 55.05 deg (ss_hot_high) | 61.37 deg (ss_hot_high) | 55.17 deg (ss_hot_high_cap_low) |
| slew rate, rise | 4 V/us or more | 8.96 V/us (fs_hot_low) | 9.98 V/us (ss_hot_low) | 9.12 V/us (sf_hot_low) |
| slew rate, fall | 4 V/us or more | 8.96 V/us (fs_hot_low) | 9.93 V/us (ss_hot_low) | 9.13 V/us (fs_hot_low_cap_high) |
| supply current | 50 uA or less | 46.24 uA (fs_hot_high) | 46.22 uA (fs_hot_high) | 46.29 uA (fs_hot_high) |
| input offset, 3 sigma | 15 mV or less | 12.93 mV (fs_cold_low) | 10.67 mV (fs_cold_low) | 13.24 mV (fs_cold_low) |
| gain, output at vcm - 0.18 V | 50 dB or more | not predicted | not run | 40.52 dB, missed (sf_cold_low) |
| gain, output at vcm + 0.18 V | 50 dB or more | not predicted | not run | 58.87 dB (fs_hot_low_cap_high) |
| sigma of the vcm level, 30 samples | 8.3 mV or less | not predicted | not run | 28.39 mV, missed (typical) |
| vcm settling | 300 uV or less | not predicted | not run | 523.4 uV, missed (ss_hot_low) |
| supply floor | 39.4 uA or more | - | 42.10 uA (ss_cold_low) | 42.19 uA (ss_cold_low) |
| input noise at 10 kHz (stretch) | 100 nV/rtHz or less | not predicted | not run | 670.8 nV/rtHz, missed (ss_hot_high_cap_low) |
| PSRR at 10 kHz (stretch) | 40 dB or more | not predicted | not run | 25.1 dB, missed (fs_hot_low_cap_high) |
| area (stretch) | 8000 um2 or less | - | - | 7428 um2 |

Every binding row holds after extraction. The phase margin, with vinp on the block's own pin, lands
0.12 deg above the prediction (55.17 against 55.05 deg), which carries the cell's own wiring and the
pin's admittance with the bda allowance; the sizer spent the phase margin's whole 5 deg margin to keep
the supply current under its limit, so 0.17 deg is all the row keeps. The stretch rows of noise and
PSRR miss, as the first block's do, because their benches drive the input from the block's own vcm
pin.

The settling row misses after extraction, 523.4 uV against 300 uV at ss_hot_low with 124.8 uV on the
schematic (`signoff sim signoff/relaxed_ota.toml vcm_load_second --schematic`), and stands in
`signoff/pending` with three attempts in its `out_of_reach` list, made on the sizing of 779a5a0 and
before. `studies/relaxed_vcm/extracted.py` (recorded in `studies/relaxed_vcm/recorded/extracted.txt`,
at 779a5a0) finds the cause. 100 fF on `bda`, the gate of the reference's class-AB sink MB6, takes
the schematic error from 122.4 to 1830.6 uV, while the same on `level`, `shift` or `ibf` adds at
most 20 uV, and extraction puts about 28 fF of wiring on `bda`. More pin capacitance makes the error
worse (593.7 uV with 0.45 pF more, 1393.4 uV with 2 pF), so the pin's recovery binds and not the
size of the kick. A sink ratio of 10 or 5 instead of 20 moves the level by 53 to 107 mV and does
not help (587.7 to 829.5 uV).

### Faults planted on this design

`signoff/relaxed_ota.toml` carries the first block's five faults as seven `[[fault]]` entries, each
a patch on a copy rebuilt by `make views`, which now builds both cells, and an eighth that leaves the
pin out of the prediction's loop. In the sign-off run above each was caught by value:

| Fault | Caught by | Value |
|---|---|---|
| doubled Miller capacitor | unity-gain bandwidth | 6.20 MHz at fs_hot_low_cap_high against 10 MHz |
| via2 from the second-stage input to the output | gain, and LVS | -58.5 dB at sf_cold_high; x unmatched |
| opened tail | supply floor, and LVS | 11.27 uA at ss_cold_low against 39.4 uA; tail and btail unmatched |
| second via1 0.05 um from the first | KLayout DRC | via.2, 1 at (1, 50.88) |
| nfet table in pfet sizing | `check-prediction --requirement requirements/second_integrator.toml` | prediction test failed |
| vinp left out of the nodes the loop solves | `tests/test_pin.py::test_the_relaxed_loop_loses_phase_on_its_pin` | 1 failed |

### Hand-over views of the relaxed OTA

The relaxed OTA has the first block's hand-over views, each built by the same step with `--requirement
requirements/second_integrator.toml`. The LEF and the symbol are committed in `designs/relaxed_ota/`
and checked by the `[[rebuilt]]` entries of `signoff/relaxed_ota.toml`.

The Verilog-A model `designs/relaxed_ota/relaxed_ota.va` is the first block's model with its module
renamed to `relaxed_ota_va`. `ansatz-sizer model-source --requirement
requirements/second_integrator.toml` writes it from `designs/integrator_ota/integrator_ota.va` and
names itself in the file's header, so change the first block's model and run the step again.
`model-cards` and `check-model` refuse a copy whose body differs from the one the step writes. The
cards, the compiled model and `check.md` of this block are built in `build/behavioural/relaxed_ota/`:

    .venv/bin/ansatz-sizer check-model --requirement requirements/second_integrator.toml -j 2

The pins are measured with `benches/relaxed_ota/model_pins.sp`, the first block's deck with the cell's
name. The range bench `benches/relaxed_ota/model_range.sp` differs from the first block's in its
criterion. At 61 dB of gain the linear part of the inverting stage's input error alone comes to
0.8 mV at the top of the range, and one unsettled point of the extracted sweep passed 1 mV at
1.25 V, so the first block's criterion gave a range from 1.257 V to vdd - 0.169 V at typical, which
does not hold vcm. The relaxed bench takes the 1 mV from a straight line through the error 0.1 V
either side of vcm, which gives 0.044 V to vdd - 0.085 V. `model-cards` refuses a range that does not
hold the corner's vcm. The SC step `benches/relaxed_ota/sc_step.sp` samples the first integrator's
largest output in the sky130 loop (130.5 mV from vcm, `studies/relaxed_vcm/README.md`) on
Cs2 = 0.7 pF and moves it into Ci2 = 1 pF (ki2 = 0.7).

Run against the relaxed block's sign-off on the tree of 84560f2 (signoff-99a166c3, verdict OPEN),
with `-j 6` in 1 min 26 s, the check printed:

| Figure | Block, extracted | Model | Difference |
|---|---|---|---|
| gain | 64.63 dB | 64.63 dB | 0.000 dB |
| unity-gain frequency | 15.23 MHz | 15.24 MHz | +0.03% |
| phase margin, vinp on the pin | 60.9 deg | 60.89 deg | -0.013 deg |
| slew rate, rise | 9.918 V/us | 9.911 V/us | -0.07% |
| slew rate, fall | 11.24 V/us | 11.2 V/us | -0.30% |
| supply current | 43.61 uA | 43.61 uA | 0.00% |
| offset, against its parameter | 0.6522 mV | 0.6518 mV | 0.000 mV |

The SC step was 91.346 mV on the extracted block and 91.697 mV on the model, against
the product 0.7 x 130.5 mV = 91.35 mV. The cards were chosen for typical and each row's worst corner, the
rising slew rate's at sf_hot_low. The offset card stands at fs_cold_low, whose upper 3-sigma end
(13.24 mV) is sign-off's worst. `make test` runs the check after the first block's.

`designs/relaxed_ota/datasheet.md` is written by `ansatz-sizer datasheet --requirement
requirements/second_integrator.toml` from the same run, with its plots in `build/datasheet/relaxed_ota/`
(the committed one from the sign-off run on the tree of c1321b0, with `-j 8` in 44 s). Its sources
are `designs/relaxed_ota/` except the datasheet, `benches/relaxed_ota/`, the cell's two sign-off
files, the topology, the netlister and the layout generator. Its open items are the `relaxed_ota:`
and `next:relaxed_ota:` rows of `signoff/pending` as they stood when it was written, so write it
again after they change. `make test` writes it again from its own sign-off run and compares it with
the committed one, as for the first block. A sampled row may give the sigma of its samples
(`statistic = "sigma"`, one value a corner) as well as both 3-sigma ends.

## Testbenches

| Bench | Deck | Figures |
|---|---|---|
| ac | quasi-open loop, DC feedback through 1 GOhm and 1 F | gain_db, ugbw_mhz |
| loop | unity feedback with vinp on the block's own vcm pin, Middlebrook double injection at the output | pm_deg |
| slew | unity feedback, 0.2 V step centred on vcm | sr_rise_vus, sr_fall_vus |
| supply | unity feedback at vcm | idd_ua |
| offset | unity feedback at vcm, one mismatch sample a run | vos_mv |
| noise | input-referred noise at 10 kHz | vn_nvrthz |
| psrr | unity feedback, AC on vdd | psrr_db |
| swing | quasi-open loop with the inputs at vcm - 0.1 V and vcm + 0.1 V | gain_low_db, gain_high_db |
| vcm_load | 1 pF sampling capacitor switched onto vcm at the sizing's clock (4.096 MHz by default) | vcm_error_uv |
| vcm_load_second | relaxed OTA only: two 0.7 pF capacitors, one shared with vcm on each clock edge | error_phase1_uv, error_phase2_uv, vcm_error_uv |
| modulator | command: the ac and slew testbenches, then the numpy model | sqndr_db |

The ac, slew and swing testbenches take the DC level of vcm through a 1 GOhm and 1 F low-pass, so
they judge the amplifier alone. The loop, noise and psrr testbenches drive vinp straight from the
block's own vcm pin, because the integrator uses the same pin as its reference: the pin's impedance
is then in the loop, and the reference's own noise and supply ripple count in those rows. The swing and vcm_load rows are the project's own, and
`doc/design_review.rst` explains why they exist. Every bench sets `.nodeset` on vout and vcm at
VDD - 0.8 V, because the operating point of the RC-extracted netlist took over ten times as long
through gmin stepping without it.

You can run one testbench on the schematic at every corner while you work:

    signoff sim signoff/integrator_ota.toml slew --schematic

The modulator bench is a command, `.venv/bin/python -m ansatz_sizer.model.bench`
(`ansatz_sizer/model/bench.py`). At each corner it reruns the ac and slew testbenches on the netlist
that sign-off hands it, converts gain, unity-gain frequency and the worse of the two slew rates into
the lab's loop (slew rate over 0.15), runs the numpy model with the second integrator at the
reference point, and prints `sqndr_db`. A missing or failed measurement makes it exit non-zero
without a figure. After sign-off, `ansatz-sizer check-modulator` reads `spec/values.csv` of the run
and checks that the bench's SQNDR at typical lies within 0.5 dB of the model fed the figures that the
ac and slew benches printed at typical in the same run. One run of the bench takes about 50 s of
CPU.

`benches/vcm_pin.sp` is the project's own testbench of the vcm pin alone, not a sign-off bench.
It prints the pin's resistance, supply rejection and noise at 10 kHz (rout_ohm, pin_psrr_db,
pin_noise_nvrthz).

The hand checks of every kind of figure are in `tests/test_benches.py`. Each runs the testbench at
typical through the project's runner and compares it with an operating point, a hand calculation or
a second simulation. The pin's noise is checked against the noise of the level node, passed by the
follower's gain, added to the noise of the buffer with its input on a noiseless source (481.7
nV/rtHz against 482.3 nV/rtHz at typical). The pin's supply rejection against its hand model is a
listed miss (an `xfail`), because the model reads about 6 dB high.

## Run times

The times were measured on a machine with 8 cores, on the sizing of this commit, on 2026-12-24. The
sign-off and the verification ran at the same time, so each had fewer cores than its `-j` asks for.

| Run | Wall time | CPU time |
|---|---|---|
| `signoff run signoff/integrator_ota.toml -j 6`, beside the verification | 24 min 39 s | 116.9 min |
| `ansatz-sizer verify -j 3`, two rounds, beside the sign-off | 23 min 19 s | 61.7 min |
| `ansatz-sizer size` alone | 1 min 52 s | 4.5 min |

The sign-off testbench runs, timed from each run's deck to its log, took 103.5 CPU-minutes: 56.5
for the 630 offset samples, 20.7 for vcm_load, 9.3 for slew and 17 for the other six. The
RC-extracted netlist holds 29,037 resistors, three quarters of them on vss and vdd. The sign-off
configuration asks ngspice for its KLU solver, which took the typical ac, slew and vcm_load runs of
the extracted netlist from 30 s, 82 s and 160 s to 13 s, 34 s and 42 s. Before it, the testbench
runs of the first sign-off of this layout took 218.6 CPU-minutes, and its spec check 1975 s of
wall time with `-j 8`.

### CI

`.ci/run` on a clean clone of 1db4f98 (2026-12-25, 8 cores, empty HOME, `JOBS` left at the core count,
the machine otherwise idle) passed in 53 min 50 s and printed "Every stage passed". `make test` prints
the time of each stage:

| Stage | Time |
|---|---|
| system packages | 3 s |
| virtual environments | 57 s |
| `make run` (both modulator studies, tables, both sizings, both cells' views) | 294 s |
| pytest (917 passed, 5 listed misses) | 898 s |
| `verify --short`, first block | 99 s |
| `verify --short`, relaxed block | 58 s |
| `signoff run` of both blocks at once, each with `-j 8` (SIGNOFF OPEN twice) | 1532 s |
| datasheet against the committed one, first block | 47 s |
| datasheet against the committed one, relaxed block | 38 s |
| `check-model`, first block | 111 s |
| `check-model`, relaxed block | 90 s |
| guard-ring checks of both blocks and modulator check | 3 s |

The two sign-offs at once took 1532 s, more than the 836 s and 630 s that each took alone in earlier
runs on the same machine (`.ci/run` of 0f963ce, and `signoff run signoff/relaxed_ota.toml -j 7` on the
tree of c1321b0). With 16 ngspice runs on 8 cores the overlap gains nothing, so running them one
after the other, each with every core, is the better order and the next change to make here.

## Sizing against an optimizer

The lab manual's optimization script (Integrated Heterogeneous Systems Design, Lab Manual,
section 4.4) runs a genetic search of 1000 iterations, each with an AC and a transient analysis,
so 2000 simulations for one corner. From the requirement to a sizing run through every testbench
at every corner on the schematic, this project made 200 ngspice runs, each loading the models
once: the 11 table sweeps of `ansatz-sizer lut` (43 s on 8 cores) and the 189 schematic runs of
`ansatz-sizer verify` (timed above), which are 168 testbench runs and one deck of 30 mismatch
copies at each of the 21 corners. The sizer itself
makes no ngspice run, and each of its two passes predicted 72,834 candidates at all 21 corners
from the tables.
