# vcm settling, attempt 2: the sizing on the cell's own measured wiring

The block was sized again at 779a5a0 on the wiring of its own first layout, with the phase margin
spent before half the offset margin (README, "How the sizing was reached"). The sizer chose the
level MLN 16 um, MLP 10 fingers. `signoff run signoff/relaxed_ota.toml -j 8` on that commit gave:

| Netlist | Worst error | Corner | Corners over 300 uV |
|---|---|---|---|
| schematic (`studies/relaxed_vcm/extracted.py`, `recorded/extracted.txt`) | 122.4 uV | ss_hot_low | not run at every corner |
| RC-extracted | 533.1 uV | ss_hot_low | 11 of 23 |

The figure improved by 5% and still misses by 1.8 times. The extracted netlist with capacitance only
(no wire resistance) gave 551.1 uV at ss_hot_low on the same sizing, so the wires' resistance is not
what binds.
