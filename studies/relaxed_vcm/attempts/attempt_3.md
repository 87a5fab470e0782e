# vcm settling, attempt 3: the buffer's sink ratio and the pin capacitance

On the sizing of 779a5a0, `studies/relaxed_vcm/extracted.py -j 5` (recorded in
`studies/relaxed_vcm/recorded/extracted.txt`) tried the two changes that a designer reaches for
first, at ss_hot_low against 533.1 uV as built:

| Change | Netlist | Error |
|---|---|---|
| MB3, the sink's diode, 2 fingers instead of 1 (sink ratio 10) | extracted | 607.7 uV, level 53 mV higher |
| MB3 of 4 fingers (sink ratio 5) | extracted | 829.5 uV, level 107 mV higher |
| MB6, the sink, 10 fingers instead of 20 | extracted | 587.7 uV, level 55 mV higher |
| 0.45 pF more on the pin | extracted | 593.7 uV |
| 2 pF more on the pin | extracted | 1393.4 uV |

None helps. More pin capacitance makes the error worse, so the pin's recovery binds and not the size
of each kick. On the schematic, 100 fF on `bda` (the gate of MB6) takes the error from 122.4 uV to
1830.6 uV, while 100 fF on `level`, `shift` or `ibf` adds at most 20 uV. Extraction puts about 28 fF
of wiring on `bda`. The reference's class-AB sink loop, set by the one-finger diode MB3 driving the
20 fingers of MB6, is too slow for the wiring on its gate. A faster sink loop changes the reference
that both blocks share (`ansatz_sizer/reference.py`), which is work beyond this block's sign-off.
