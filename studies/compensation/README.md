# Compensation study

This study asks how much margin the two-stage Miller OTA can keep on input offset, phase margin and
supply together at the 21 locked corners, with the plain Miller capacitor and with a series nulling
device in the Miller branch.

## Plain Miller capacitor

`plain_miller/README.md` holds four recorded attempts (the committed sizing, a wider grid with the
requirement's margins, the wider grid with the offset margin held, and the review probe's sizing),
each with its sizing, its prediction and its schematic figures at the 21 corners, and a frontier of
the best predicted phase margin against the offset bound. The runs were made in a separate clone at
commit 11830c6, before the offset factors of `designs/integrator_ota/offset_factors.toml` existed, so
their predicted offsets are about 3% low. The scripts under `plain_miller/attempts/tools/` were run
from the project's root of that clone and are kept with their outputs. On the sizer's prediction,
the 8 mV offset limit costs about 2.6 deg under the 55 deg phase-margin row at ss, 125 C, 1.65 V
with the MIM low, so the plain capacitor cannot meet both rows with margin on this grid.

## Nulling device

`proposal.md` is the nulling-device branch as it was given to its one reviewer, before anything was
built. The review was started on the schematic of the committed sizing and had not reported when
this study was last committed, so none of its findings are recorded yet, and the branch is not in
the product. Its findings, the hand check of the zero frequency, and the comparison of both
variants after extraction remain open under the offset and phase-margin issue.
