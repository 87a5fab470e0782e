# Placement variants over the relaxed grid

The layout generator was written for the first block, and `relaxed_ota` is sized on a grid of its own
(`requirements/second_integrator.toml`). This study draws sizings from that grid and checks that the
generator lays each of them out, so that the final sizing of the relaxed block routes whatever it
turns out to be. The generator tries a fixed list of placement variants in order (README, Placement
variants), and the study records which variant each sizing takes.

## How the samples are made

`sweep.py` starts from the provisional sizing in `studies/relaxed_vcm/provisional/sizing.toml` and
changes the sizes below, each drawn from its list with a fixed seed. M6 is not derived from the other
sizes as the sizer does it, but spread over the range the sizer gives, so some samples are further
from a real sizing than any the sizer would write.

| Sizes | Values |
|---|---|
| M1 and M2 fingers | 8, 12, 24, 48 |
| M1 and M2 length | 0.75, 1.0, 1.5 um |
| M3 and M4 fingers | 2, 4, 8 |
| M3 and M4 length | 0.5, 1.0, 1.5 um |
| M5 fingers | 4, 8, 12, 16 |
| M7 fingers | 16 to 64 in steps of 8 |
| M6 fingers | 20, 30, 40, 55, 70, 90, 120, 160 |
| M6 length | 0.35, 0.5, 1.0 um |
| CC side | 10, 12, 14, 16 um |

You run it from the project root:

    .venv/bin/python studies/layout_variants/sweep.py --samples 400 --seed 5 --write build/kinds

It plans every sample (placement and routing with the clash check, without Magic), prints how many
took each kind of variant, and with `--write` writes one sizing file of each kind that was taken. The
plan of 400 samples takes about 8.5 minutes on one core. `recorded.md` holds the output of that
command with the layout code of commit 9c6436d.

## Results

Of 400 samples, 393 route with an aspect ratio of 2 or less and 7 do not route. With the layout code
of commit 838f51e, before the variants existed, the same 400 samples give 141 that do not route and
81 that route longer than 2 to 1.

The 7 that do not route all have a pair of 48 fingers at 1.0 um over a mirror of 2 fingers at
0.5 um, where the mirror's columns find no room under the pair's drain columns. No variant was added
for them, because that pair and mirror are far from the provisional sizing (12 fingers over 8).

Each of the 28 sizing files written by `--write` was laid out with `ansatz-sizer layout`, netlisted
with `ansatz-sizer netlist`, checked with `ansatz-sizer check-guard-ring --cell relaxed_ota`, and
run through `signoff run --only drc,lvs,pex,lef` (signoff 1.6c) on a draft configuration of the
cell, which names its GDS, schematic and LEF, takes `parasitics = "rc"` and includes
`signoff/relaxed_ota.limits.toml`. The runs were made on commit 9c6436d on 25 December 2026, from a
scratch folder whose `signoff/pending` has no `relaxed_ota` rows. Every file passed the guard-ring
check and all four sign-off checks.

| File | Variant changes | Size (LEF), um | Aspect ratio | Area, um2 | DRC | LVS |
|---|---|---|---|---|---|---|
| kind1 | none | 128.275 by 71.01 | 1.81 | 9108.8 | pass | pass |
| kind2 | pin_capacitors, reference_shift | 130.945 by 65.9 | 1.99 | 8629.3 | pass | pass |
| kind3 | reference_drop | 101.655 by 66.9 | 1.52 | 6800.7 | pass | pass |
| kind4 | reference_shift | 102.405 by 65.9 | 1.55 | 6748.5 | pass | pass |
| kind5 | mirror_gates | 101.655 by 71.01 | 1.43 | 7218.5 | pass | pass |
| kind6 | pin_capacitors | 119.345 by 65.9 | 1.81 | 7864.8 | pass | pass |
| kind7 | one_row_width, tail_gate | 142.275 by 76.12 | 1.87 | 10830 | pass | pass |
| kind8 | tail_gate | 136.375 by 71.01 | 1.92 | 9684 | pass | pass |
| kind9 | one_row_width, mirror_gates | 140.675 by 71.01 | 1.98 | 9989.3 | pass | pass |
| kind10 | mirror_gates, pin_capacitors, reference_shift | 131.545 by 65.9 | 2.00 | 8668.8 | pass | pass |
| kind11 | one_row_width | 130.275 by 76.12 | 1.71 | 9916.5 | pass | pass |
| kind12 | mirror_gates, reference_drop | 142.275 by 72.01 | 1.98 | 10245 | pass | pass |
| kind13 | reference_drop, reference_shift | 102.405 by 72.01 | 1.42 | 7374.2 | pass | pass |
| kind14 | sink_folds | 101.655 by 65.9 | 1.54 | 6699.1 | pass | pass |
| kind15 | one_row_width, pin_capacitors, reference_shift | 125.805 by 71.01 | 1.77 | 8933.4 | pass | pass |
| kind16 | tail_gate, pin_capacitors | 125.095 by 71.01 | 1.76 | 8883 | pass | pass |
| kind17 | pin_capacitors, reference_drop, reference_shift | 132.945 by 66.9 | 1.99 | 8894 | pass | pass |
| kind18 | one_row_width, reference_drop | 142.275 by 72.01 | 1.98 | 10245 | pass | pass |
| kind19 | mirror_gates, tail_gate | 128.225 by 71.01 | 1.81 | 9105.3 | pass | pass |
| kind20 | mirror_gates, reference_shift | 102.405 by 71.01 | 1.44 | 7271.8 | pass | pass |
| kind21 | tail_gate, reference_drop | 132.275 by 66.9 | 1.98 | 8849.2 | pass | pass |
| kind22 | one_row_width, reference_shift | 102.405 by 71.01 | 1.44 | 7271.8 | pass | pass |
| kind23 | one_row_width, pin_capacitors | 127.095 by 71.01 | 1.79 | 9025 | pass | pass |
| kind24 | mirror_gates, pin_capacitors | 129.245 by 71.01 | 1.82 | 9177.7 | pass | pass |
| kind25 | one_row_width, mirror_gates, pin_capacitors, reference_shift | 135.545 by 76.12 | 1.78 | 10318 | pass | pass |
| kind26 | one_row_width, reference_drop, reference_shift | 102.405 by 77.12 | 1.33 | 7897.5 | pass | pass |
| kind27 | one_row_width, mirror_gates, reference_drop | 101.655 by 77.12 | 1.32 | 7839.6 | pass | pass |
| kind28 | mirror_gates, reference_drop, reference_shift | 102.405 by 82.23 | 1.25 | 8420.8 | pass | pass |

Note that an area above 8000 um2 misses the relaxed block's stretch row on area. The provisional
sizing itself takes the standing floorplan at 7218.5 um2.

## What was not checked

The samples were not simulated. Extraction ran (pex passed) on every file, but no bench ran on the
extracted netlists. The planted faults were applied to the provisional sizing's layout only: the cut
spacing fails DRC, the opened tail and the short from x to vout fail LVS, and the doubled Miller
capacitor is drawn as two MIM units and passes DRC and LVS, as it must, since it is caught by the
bandwidth row.
