# Common-mode reference study

These scripts run candidate references for the `vcm` pin on the schematic of the committed
sizing, before any of them is built into the block. Each writes its decks and run folders below
`build/studies/vcm_reference/` and prints what it measured. They read
`build/integrator_ota/integrator_ota.spice`, so run `make` first, and note that the figures belong
to the sizing they were run on (the sizing committed in 992ff13).

Both candidates take the block's present raw level, VDD - VSG9 from M9 and the M10 to M12 mirror, and
filter it with a pseudo-resistor (MR1, MR2) and a MIM capacitor (CF) before a buffer drives the pin.

| Candidate | Generator | Buffer |
|---|---|---|
| R1 | `prototype_generator.py` | pfet-input five-transistor follower, about 10 uA |
| R2 | `buffer_r2.py` | symmetrical follower: pfet pair on a 1.9 uA tail, mirrors of ratio 6 to the pin |
| R3 | `buffer_r2.py`, `R3` | R2 with a 2.5 uA tail, a 5-finger pair and mirrors of ratio 8 at L = 0.5 um |

## R1

R1 was read by a reviewer with no part in it. `review_r1.md` is that report, and
`doc/design_review.rst` lists its six faults. The scripts it ran are kept here:

| Script | Case |
|---|---|
| `benches.py` | the supply, psrr, noise and vcm_load testbenches at every corner |
| `headroom.py`, `headroom_mismatch.py` | VDS - VDSAT - 50 mV of every device, nominal and with 20 mismatch seeds |
| `buffer_loop.py` | the buffer's loop gain, with and without the sampling capacitor |
| `startup.py` | time until vcm is within 1 mV, from vf = 0 and vf = vdd |
| `kick_long.py` | vcm_load over 100 periods, and the drift of the filter node |
| `leakage.py` | the filter node's shift for a current forced onto it |
| `noise_split.py` | the OTA's input noise with an ideal source on vcm |

Each takes a comma-separated list of corners, for example
`python3 kick_long.py typical,sf_cold_low`.

## R2

    python3 buffer_r2.py vcm_load CORNERS "[('l05', {'ln': 0.5, 'lpm': 0.5})]"

runs the vcm_load testbench with the nfet and pfet mirrors at L = 0.5 um. This run at the 21 corners
gave an error of 15.1 uV (ss, 125 C, 1.35 V) to 37.4 uV (fs, 125 C, 1.35 V), of which the filter
node's drift was 7.3 uV to 18.1 uV. With the default mirrors at L = 1 um (change list `{}`), the
same testbench gave 1.7 uV at typical, 9.7 uV to 27.4 uV at -40 C and 47.0 uV to 146.6 uV at 125 C.

These figures use the testbench's own tolerances, which cannot resolve 10 uV. Add `'tight': True`
to a change list to run with `.option chgtol=1e-20 reltol=1e-5 abstol=1e-15 vntol=1e-8`. With it,
the L = 0.5 um variant gave 4.1 uV to 21.3 uV with the filter node moving 3 uV or less, and

    python3 buffer_r2.py vcm_load all "[('r3', {'r3': True, 'tight': True})]" 2

gave 1.5 uV (fs, -40 C, 1.65 V) to 9.9 uV (fs, 125 C, 1.35 V) for R3, with a systematic buffer
offset of -0.4 mV to +29 mV. A change list `{'cf': 0, 'hold': 30}` drops the pseudo-resistor and
keeps only a capacitor on the raw level. R3 built that way gave 45.9 uV to 53.0 uV at four corners,
because the kick on the buffer's input then decays through the 32 kOhm diode.

`tolerance_cost.py NETLIST` times one vcm_load run at typical on an extracted netlist with the
testbench's tolerances and with the tight ones. On the extracted netlist of the present block
(`build/signoff/integrator_ota/netlists/integrator_ota.spice` of a sign-off run) it took 171 s and
476 s of wall time on a busy machine, and gave 155.2 mV and 155.5 mV.

`kick_long.py CORNERS tight` runs R1 over 100 periods with the same options. At typical the filter
node stepped +95 uV by the third share and relaxed to +15.6 uV by the hundredth, where the run with
default tolerances drifted to -1.39 mV.

## Review of R3

R3 was read by a second reviewer. `review_r3/report.md` is that report, with the scripts it ran
beside it (each takes a comma-separated list of corners, and `common.py` there builds R3 from
`buffer_r2.py`). `doc/design_review.rst` lists its eight faults. In short, R3 meets vcm_load at the
third share at every corner, but its offset pushes vcm out of the window at sf, -40 C, 1.35 V, it
keeps R1's filter with its temperature and start-up faults, it draws about 17.8 uA at worst, it
rings with the sampling capacitor off, and run on for 100 periods its error grows past the row.

## Budget for the reference

Two runs of `ansatz-sizer size` with the requirement's supply margin raised show how much current
the reference can take from the amplifier. With `supply_current = 0.1667` (a 125 uA goal, 10 uA for
the reference) the sizer met every row that the committed sizing meets, with 121.6 uA predicted at
worst. With `supply_current = 0.2333` (115 uA, 20 uA for the reference) it had to give up gain as
well, at 58.8 dB predicted, and so did `supply_current = 0.1933` (121 uA, 14 uA for the reference).

## R4, the reference that was built

R4 drops the filter on the supply. Its level is referred to vss (VGS of an nfet_01v8 diode less VSG
of a pfet replica of the pair), and a follower with uneven mirrors buffers it. The scripts are in
`r4/` and read a copy of the committed block's netlist from before R4 was built
(`build/studies/vcm_reference/r4/base_ota.spice`, copied from `build/integrator_ota/integrator_ota.spice`
of commit 2ad2442), so the figures below belong to that block with R4 added.

| Script | Case |
|---|---|
| `ota_alone.py CORNERS LEVEL` | the OTA with an ideal vcm source: x, VSG2 and PSRR |
| `level.py CORNERS VARIANTS` | level candidates against each corner's window in `prediction.md` |
| `buffer.py BENCH CORNERS [VARIANTS] [PERIODS]` | buffers behind the level: vcm_load over 20 periods, loop gain, pin, supply, psrr, noise and mismatch |
| `wave.py`, `residue.py` | the pin's waveform of a run made with `'wave': True` |
| `tolerance.py NETLIST CORNERS` | vcm_load with the testbench's tolerances and tighter ones |

Runs that chose R4, all on the schematic:

- `level.py` over MLN lengths and MLP fingers: the standard-Vt diode at L = 8 um behind a 28-finger
  replica kept 8.2 mV inside every window, and sf, -40 C, 1.35 V set the least margin. The lvt
  diode's VGS rises with temperature at the densities that give the level, the wrong sense.
- `buffer.py` found the uneven follower (sink ratio 20, source ratio 5, CFF 4 um, CP 15 um) after the
  equal-ratio follower scaled to 10 uA missed vcm_load by 1.2 mV to 3.4 mV. It draws 6.6 uA to
  9.3 uA and keeps 69 deg to 77 deg of phase margin with the sampling capacitor on and off.
- The level then drifted by 27 uV to 69 uV over 20 shares, because the amplifier kicks `ibias`. With
  `'filter': (10, 20)` (MRN and MRP of 10 um, CBF of 20 um) the drift fell to 10 uV or less, and
  the pin's error at the third share was 1.6 uV to 103 uV (103 uV at ss, 125 C, 1.65 V).
  A sweep of CFF and CP around that point (3 um and 5 um, 12 um and 20 um) was worse at every
  corner.
- The comparison of `tolerance.py`, run from a scratch copy of the script before it was committed, at
  typical, fs, 125 C, 1.35 V and sf, -40 C, 1.35 V on an earlier, equal-ratio buffer gave
  24.5 uV, 284.2 uV and 44.0 uV with `reltol=1e-4 vntol=1e-8 chgtol=1e-18` against 24.6 uV,
  283.3 uV and 44.1 uV with the tight set and 25.6 uV, 261.3 uV and 54.8 uV with the defaults, at
  the same run time on the schematic. The vcm_load testbench now sets the first of these.

## Runs after the review of R4 (r5)

The scripts in `r5/` run on a netlist folder that holds `integrator_ota.spice` and `bias.spice`,
named by `R5_NET` (by default `build/integrator_ota`, the schematic of the committed sizing). For
the extracted netlist, run `signoff extract signoff/integrator_ota.toml` and copy
`build/extracted/integrator_ota.spice` with `build/integrator_ota/bias.spice` into a folder of their
own. Runs go below `build/studies/vcm_reference/r5/`.

| Script | Case |
|---|---|
| `noise_split.py CORNERS` | the pin's noise at 10 kHz split by device |
| `settling.py CORNERS [quiet]` | vcm_load with the pin's waveform, and with `quiet` the amplifier's input on the filtered ref |
| `benches.py BENCHES CORNERS` | any testbench of `benches/` on the netlist |
| `variants.py [NAMES]` | netlists of the committed sizing with the buffer's tail, sink or source fingers changed |
| `wiring.py FOLDER GROUPS` | copies of an extracted netlist with some nets' wiring capacitors set to nothing, or (`shorted`) every wiring resistor shorted |

These runs, on the sizing of commit e0dba6d, gave the figures in `doc/design_review.rst`, section
"Runs after the review of R4":

    python3 noise_split.py typical,ss_hot_low
    python3 settling.py typical,ss_hot_high,tt_hot_low
    python3 settling.py typical,ss_hot_high,tt_hot_low quiet
    python3 variants.py
    R5_NET=../../../build/studies/vcm_reference/r5/variants/tail4 python3 settling.py typical,ss_hot_high,tt_hot_low
    R5_NET=../../../build/studies/vcm_reference/r5/variants/tail4 python3 benches.py supply typical,fs_hot_high,ss_hot_low
    R5_NET=EXTRACTED python3 settling.py typical,ss_hot_high,tt_hot_low
    python3 wiring.py EXTRACTED all,shorted,pin,mirrors,tailnode,levelnodes,bias,amp

and the same `settling.py` run on each folder that the last two commands wrote. The 4-finger tail
after extraction came from a scratch copy of the repository in which `tail4.toml` was the sizing,
built with `ansatz-sizer netlist` and `ansatz-sizer layout` and extracted with `signoff extract`.
