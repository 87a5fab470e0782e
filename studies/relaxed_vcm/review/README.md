# Review of the relaxed OTA's own vcm reference

These decks and scripts were written and run by the one reviewer of the common-mode choice, who had
no part in it, on the schematic of the committed sizing at commit 5f1a459 on 2026-12-25, with two
ngspice runs at a time. The findings and what was done about each are in `doc/design_review.rst`,
section "Review of the relaxed block's common mode".

Write the netlist first, then run a script from the top of the repository:

    .venv/bin/ansatz-sizer netlist --sizing designs/relaxed_ota/sizing.toml --out build/relaxed_ota
    .venv/bin/python studies/relaxed_vcm/review/swing.py all

A corner list is `all` or comma-separated corner names of `signoff/relaxed_ota.limits.toml`. Runs go to
`build/studies/relaxed_vcm/review/`. Each `*.txt` file holds what the script of the same stem printed
in the review run, and `other_results.txt` holds the figures that other scripts printed to the
console, each under its command (written there as `review/NAME.py`, from the review's checkout). The
review ran `headroom_lowcopy.py` and `headroom_highcopy.py`, copies of `headroom.py` with the centre
moved, which `headroom.py` now takes as its second argument; the figures named in
`doc/design_review.rst` were run again with it (see the end of `other_results.txt`).

| Script | Checks |
|---|---|
| `headroom.py` | VDS - VDSAT of every device with the inputs at vcm and vcm plus and minus 0.1 V |
| `headroom.py CORNERS CENTRE` | the same about a level CENTRE volts from vcm, such as the lowest (-0.118) and highest (+0.074) copies of the mismatch draw |
| `mlp_point.py` | operating point of the reference's diode MLP |
| `swing.py` | open-loop gain against output level with both inputs at vcm |
| `x2_range.py` | the largest integrator outputs in the project's model |
| `settling.py` | the `vcm_settling` row's own bench |
| `integrator.py`, `integrator_body.py` | the block as the second integrator, inputs on its own vcm or on an ideal copy |
| `pin_dc.py`, `probe.py`, `bench_probe.sp` | the vcm pin's impedance and waveform |
| `vcm_mismatch.py` | spread of the vcm level over mismatch copies |
| `startup.py` | start-up with vdd ramped in 1 us |
| `stretch.py`, `stretch_split.py` | noise and PSRR with the own and an ideal vcm |
| `supply_switching.py` | supply current averaged while switching as the integrator |
