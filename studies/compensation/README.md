# Compensation study

This study asks how much margin the two-stage Miller OTA can keep on input offset, phase margin and
supply together at the 21 locked corners, with the plain Miller capacitor and with a series nulling
device in the Miller branch.

## Plain Miller capacitor

`plain_miller/README.md` holds five recorded attempts (the committed sizing, a wider grid with the
requirement's margins, the wider grid with the offset margin held, the review probe's sizing, and a
grid that buys offset with current and the mirror's length, with the wiring the layout measures),
each with its sizing, its prediction and its schematic figures at the 21 corners, and a frontier of
the best predicted phase margin against the offset bound. The runs were made in a separate clone at
commit 11830c6, before the offset factors of `designs/integrator_ota/offset_factors.toml` existed, so
their predicted offsets are about 3% low. The scripts under `plain_miller/attempts/tools/` were run
from the project's root of that clone and are kept with their outputs. On the sizer's prediction,
the 8 mV offset limit costs about 2.6 deg under the 55 deg phase-margin row at ss, 125 C, 1.65 V
with the MIM low, so the plain capacitor cannot meet both rows with margin on this grid. Attempt 5
widens the grid as the plan asks and takes the wiring that `ansatz-sizer wiring` measures on the
matched layout, which brings the prediction of the committed sizing within 0.3 deg of its extracted
phase margin. The best phase margin is then 54.6 deg at 8 mV and 51.5 deg at the 7 mV or so that
the sign-off seeds need, with the supply at 147 uA to 150 uA, so the offset stays given up.

## Nulling device

`proposal.md` is the nulling-device branch as it was given to its one reviewer, before anything was
built. The review (`review/README.md`, its decks and netlists under `review/cases/`) ran on the
schematic of 11830c6 with the branch written into the netlist outside the generator, MZ at 56 fingers (Rz gm6 = 1.51 at typical).
It found that the proposal fails as drawn:

| Finding | Figure | Run |
|---|---|---|
| MZA runs out of headroom at the 1.35 V cold corners, so Rz stops tracking 1/gm6 | 8 of 21 corners below VDSAT + 50 mV, -107 mV and Rz gm6 = 10.05 at fs, -40 C, 1.35 V | `review/cases/`, operating points |
| MZ is not in triode at four 1.35 V cold corners, and leaves triode during the slew step at 8 corners | VGS - VT of -80 mV at fs, -40 C, 1.35 V | slew probe decks |
| The zero never returns to the right half plane | least Rz gm6 1.21 (ff, 125 C, 1.65 V, vout at vcm + 0.1 V) | AC fits |
| Phase margin gained with the wiring allowance | 57.68 to 61.99 deg, UGBW 22.47 to 22.17 MHz | ac and loop benches at 21 corners |
| The hand formula 1/(2 pi Cc (1/gm6 - Rz)) misses the AC zero by 23% to 591% | M6's 86 fF gate-drain capacitance enters Cc (Rz gm6 - 1) | compensation-branch AC run |
| Start-up at every corner with a vdd ramp | passes, with the bench's ideal ibias | transient decks |

The branch is not in the product. The plan's remaining candidate put the device on the output side
of the capacitor with its gate on vdd, and `output_side/README.md` works its window before it is
built. At 125 C the output sits at 0.45 V to 0.96 V over the three levels, so at fs, 125 C, 1.35 V the device is
0.23 V under threshold with its gate on the highest voltage inside the rails, and Rz gm6 spreads
over three orders of magnitude against a window of 3.2 to 1. No nulling device is built, and the
block keeps the plain capacitor.
