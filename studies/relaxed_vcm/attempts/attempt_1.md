# vcm settling, attempt 1: the first sizing on the first block's wiring allowance

The relaxed OTA was sized at 48dca22 with the first block's wiring allowance (80, 35, 68, 345 and
95 fF) and its own copy of the first block's reference, with the level chosen for its window (MLN
16 um, MLP 14 fingers). `signoff run signoff/relaxed_ota.toml -j 4` on that commit gave:

| Netlist | Worst error | Corner | Corners over 300 uV |
|---|---|---|---|
| schematic (`signoff sim ... --schematic`, `studies/relaxed_vcm/recorded/settling_second.txt`) | 124 uV | ss_hot_low | 0 of 21 |
| RC-extracted | 561.9 uV | ss_hot_low | 12 of 23 |

The row is met on the schematic and missed after extraction, by 1.9 times at the worst corner. Every
hot corner misses. The error is nearly the same at the end of both phases, so it is the tail of each
clock edge's kick and does not build up over periods (`studies/relaxed_vcm/README.md`).
