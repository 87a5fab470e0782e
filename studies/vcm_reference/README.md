# Common-mode reference study

The block's `vcm` pin is driven by reference R4. Its level is referred to vss: VGS of the nfet_01v8
diode MLN less VSG of MLP, a pfet_01v8_lvt replica of the input pair. A follower with uneven mirrors
(MB6 sinks at 20 times MB3, MB9 sources at 5 times MB8) buffers it onto the pin, and MLA, MB5 and M10
take their gate from `ibf`, which is `ibias` filtered by MRN, MRP and CBF. The top-level `README.md`
describes the circuit, and `doc/design_review.rst` lists its faults.

The scripts in this folder run R4 as built into the block, on a netlist of the whole cell, and print
what they measured. They are the scripts of the review of R4 and of the runs after it, on one shared
`common.py`.

## Running the scripts

Run every command from this folder with the project's Python (`../../.venv/bin/python3`, written
as `python3` below). The scripts read two environment variables:

| Variable | Meaning | Default |
|---|---|---|
| `VCM_NET` | folder that holds `integrator_ota.spice` and `bias.spice` | `build/integrator_ota` |
| `VCM_JOBS` | ngspice runs at a time, each on one thread | 2 |

The default folder is the schematic of the committed sizing, so run `make` first. For an extracted
netlist, run `signoff extract signoff/integrator_ota.toml` and copy
`build/extracted/integrator_ota.spice` with `build/integrator_ota/bias.spice` into a folder of their
own. A relative `VCM_NET` is read from the folder you run in.

CORNERS is a comma-separated list of the corner names in `signoff/integrator_ota.limits.toml`, or
`all` for the 21 corners. An unknown corner, bench, case or group stops a script before it
simulates. Runs go to `build/studies/vcm_reference/NAME/runs/`, where NAME is the last part of
`VCM_NET`. A script ends by naming that folder, and it exits with an error when any of its runs
failed.

| Script | Case |
|---|---|
| `window.py CORNERS` | vcm, level, buffer offset and supply current, saturation margins at vcm and vcm +/- 0.1 V, and the input common-mode window from a DC sweep |
| `mismatch.py CORNERS` | 30 mismatch copies of the block: spread of vcm, the level and the buffer offset, input offset, and window margins |
| `level_parts.py CORNERS` | 30 mismatch samples of MLN, MLP, MLS, MLA and M10 alone |
| `sensitivity.py CORNERS` | change of vcm for 1% of MLN's and of MLS's current |
| `startup.py CORNERS CASES` | 100 us from a 1 us supply ramp, or with ibf, the level or the pin forced to 0 or vdd (`all` runs every case) |
| `loop.py CORNERS` | loop gain of the buffer through MB2 and of the local loop through CFF, with the sampling capacitor on and off |
| `vcm_load.py CORNERS` | the vcm_load testbench with tight tolerances over 20 periods: error at the 3rd, 5th, 10th and 20th share and drift of ibf and the level |
| `settling.py CORNERS [quiet]` | the vcm_load testbench with the pin's waveform: jump and time constant of the last 40 ns. With `quiet` the amplifier's input is fed from the filtered ref |
| `benches.py BENCHES CORNERS` | testbenches of `benches/` (supply, psrr, noise, swing, ac, loop, slew, offset, vcm_pin), with the pin's own ripple and noise beside psrr and noise |
| `filter.py CORNERS` | resistance of MRN and MRP, corner of the bias filter and its attenuation at 4.096 MHz |
| `noise_split.py CORNERS` | the pin's noise at 10 kHz split by device |
| `variants.py [NAMES]` | netlists of the committed sizing with the buffer's fingers changed (tail3, tail4, tail8, tail4_half_ratio, equal_ratio), written to `build/studies/vcm_reference/variants/` |
| `wiring.py FOLDER GROUPS` | copies of an extracted netlist with the wiring capacitors of some nets set to nothing, or (`shorted`) every wiring resistor shorted, written to `build/studies/vcm_reference/wiring/` |

For example, `VCM_NET=../../build/studies/vcm_reference/variants/tail4 python3 settling.py typical`
runs the 4-finger tail after `python3 variants.py tail4`.

The scripts were moved here from `review_r4/` and `r5/` of commit 8a4fd2a. Since then they read
every finger of a device, because the netlist now writes one instance a finger, and they sum a
device's current and conductance over its fingers. `vcm_load.py` and `settling.py` take the clock
period from the testbench instead of a fixed 244.14 ns, and `vcm_load.py` reads the quiet ibf and
level at 0.4 of a period (97.7 ns) instead of at 100 ns. Every script that simulates was rerun once
at typical with `VCM_JOBS=2` on the schematic of the sizing of commit fe67f7a, as built by `make run`
from the working tree that followed it, and finished without a failed run. `variants.py` wrote its
netlists there, and `wiring.py` was not run, because no extracted netlist was at hand.

## Which run made which figure

### Review of R4

The review ran on the schematic of an intermediate sizing, `build/provisional/sizing2.toml` (MLN
16 um, MLP 7 fingers), which was never committed. Its netlist was written with
`.venv/bin/ansatz-sizer netlist --sizing build/provisional/sizing2.toml`, and the scripts were those
in `review_r4/` of commit 3a14919. Their printed output is kept in `recorded/`. The commands are
given with the present script names, and the job count that each then took as its last argument is
now `VCM_JOBS`.

| Output | Command | Figures in `doc/design_review.rst`, section "Review of R4" |
|---|---|---|
| `recorded/window_all.txt` | `python3 window.py all` | fault 7: vcm at the cold corners, with the margins and window at every corner |
| `recorded/mismatch_out.txt` | `python3 mismatch.py sf_cold_low,fs_hot_low,ss_hot_low` | fault 4: samples out of the window, sigma of vcm and of the level |
| `recorded/level_parts_out.txt` | `python3 level_parts.py sf_cold_low,ss_hot_low,fs_hot_low` | fault 4: current mismatch of M11 and MLS |
| `recorded/sensitivity_out.txt` | `python3 sensitivity.py sf_cold_low,ss_hot_low,fs_hot_low` | fault 4: about 2 mV a percent |
| `recorded/vcm_load_out.txt` | `python3 vcm_load.py all` | fault 5 |
| `recorded/benches_out.txt` | `python3 benches.py psrr,noise,supply,swing,ac,loop,slew,vcm_pin all` | faults 7, 8 and 9, and the bench rows found without fault |
| `recorded/startup_out.txt` | `python3 startup.py ss_cold_low,sf_cold_low,fs_hot_low,ss_hot_low,ff_hot_high,typical all` | start-up found without fault |
| `recorded/loop_out.txt` | `python3 loop.py all` | the buffer's loop found without fault |
| `recorded/filter_out.txt` | `python3 filter.py all` | the filter found without fault |

The scripts of that commit printed a few keys under other names (`corner_khz_value` for
`corner_khz`, `h_mb1_mid` for `MB1`). The recorded mismatch output holds no input offset, so the
figure of fault 6 is not in `recorded/`. The present `mismatch.py` prints the input offset's mean
and sigma.

### Runs after the review of R4

These runs were made with the scripts in `r5/` of commit 8a4fd2a on the sizing of commit e0dba6d,
and gave the figures of the section "Runs after the review of R4" in `doc/design_review.rst`. Their
output was not kept. With the present names they are:

| Run in the design review | Command |
|---|---|
| 1, noise split | `python3 noise_split.py typical,ss_hot_low` |
| 3, what limits vcm_load | `python3 settling.py typical,ss_hot_high,tt_hot_low` and the same with `quiet` |
| 4, the buffer's current | `python3 variants.py tail3,tail4,tail8,tail4_half_ratio`, then `settling.py typical,ss_hot_high,tt_hot_low` and `benches.py supply typical,fs_hot_high,ss_hot_low` with `VCM_NET` on each folder it wrote |
| 5, extraction | `settling.py typical,ss_hot_high,tt_hot_low` with `VCM_NET` on the extracted netlist, then `python3 wiring.py EXTRACTED all,shorted,pin,mirrors,tailnode,levelnodes,bias,amp` and the same `settling.py` run on each folder it wrote |

The 4-finger tail after extraction came from a scratch copy of the repository in which `tail4.toml`
was the sizing, built with `ansatz-sizer netlist` and `ansatz-sizer layout` and extracted with
`signoff extract`. Run 2 (a larger level sink) was made with sizer runs, not with these scripts.

### Choice of R4

R4 was chosen with the scripts in `r4/` of commit 8a4fd2a, on a copy of the block's netlist from
commit 2ad2442 with R4 added to it. The standard-Vt diode at L = 8 um behind a 28-finger replica kept
8.2 mV inside every corner's window, and sf, -40 C, 1.35 V set the least margin. The lvt diode's VGS
rises with temperature at the densities that give the level, the wrong sense. An equal-ratio
follower scaled to 10 uA missed vcm_load by 1.2 mV to 3.4 mV, which led to the uneven follower (sink
ratio 20, source ratio 5, CFF 4 um, CP 15 um). It draws 6.6 uA to 9.3 uA and keeps 69 deg to 77 deg
of phase margin with the sampling capacitor on and off. Without the bias filter the level drifted
by 27 uV to 69 uV over 20 shares, and with MRN and MRP of 10 um and a 20 um CBF by 10 uV or less.
On an earlier, equal-ratio buffer, `reltol=1e-4 vntol=1e-8 chgtol=1e-18` gave the vcm_load error
within 1 uV of the tight set at three corners, at the run time of the default options, so the vcm_load
testbench now sets them.

### Budget for the reference

Two runs of `ansatz-sizer size` with the requirement's supply margin raised show how much current
the reference can take from the amplifier. With `supply_current = 0.1667` (a 125 uA goal, 10 uA for
the reference) the sizer met every row that the sizing of the time met, with 121.6 uA predicted at
worst. With `supply_current = 0.2333` (115 uA) and `supply_current = 0.1933` (121 uA) it had to give
up gain as well, at 58.8 dB predicted for the latter.

## Earlier candidates

The candidates R1, R2 and R3, their reviews and their scripts are kept in git history at commit
8a4fd2a, below `studies/vcm_reference/` (`review_r1.md`, `prototype_generator.py`, `buffer_r2.py`,
`tolerance_cost.py`, `review_r3/report.md` and the scripts beside them). The scripts that chose R4
are in `r4/` there, and the original scripts of this folder in `review_r4/` and `r5/`. You can read
one file with `git show 8a4fd2a:studies/vcm_reference/review_r1.md`, or check the whole folder out
beside your tree with `git worktree add ../vcm_reference_history 8a4fd2a`. The scripts of R1 to R3
ran on the sizing of commit 992ff13.

All three kept a pseudo-resistor filter on the supply-referred level VDD - VSG9, which is why they
were dropped:

| Candidate | Buffer | Why it was dropped |
|---|---|---|
| R1 | pfet-input five-transistor follower, about 10 uA | missed vcm_load by 3.6 mV to 7.9 mV, its filter passed the supply at 125 C, and it took up to 20.8 s to start |
| R2 | symmetrical follower on a 1.9 uA tail, mirrors of ratio 6 | rang at 125 C with mirrors at L = 1 um, and its offset put vcm above the window at sf, -40 C, 1.35 V |
| R3 | R2 with a 2.5 uA tail, a 5-finger pair and mirrors of ratio 8 at L = 0.5 um | met vcm_load at the third share, but its offset pushed vcm out of the window, it kept R1's filter faults, drew about 17.8 uA and its error grew past the row over 100 periods |
