# ansatz-sizer

ansatz-sizer turns a modulator-level requirement into a sized, laid-out and signed-off sky130 OTA
for the first integrator of a second-order switched-capacitor delta-sigma modulator.

## The design

The integrator OTA is a two-stage Miller amplifier on the sky130 PDK. A pfet_01v8_lvt input pair
(M1, M2) with its n-well on the tail node and a pfet_01v8_lvt tail source (M5) drives an
nfet_01v8_lvt mirror load (M3, M4). An nfet_01v8_lvt common-source stage (M6) with a
pfet_01v8_lvt current-source load (M7) drives the output. The Miller capacitor is made of
`sky130_fd_pr__cap_mim_m3_1` unit squares between the first-stage output and the output, with no
nulling resistor. M8 is the bias diode on the `ibias` pin.

The block carries its own input common-mode reference on the `vcm` pin. A pfet_01v8_lvt diode (M9)
from vdd, fed by an nfet mirror (M10 to M12), puts vcm one VSG9 below the supply. VSG9 tracks the
pair's VSG1 over the corners and sits 0.3 V to 0.5 V above it, which keeps the tail source, the pair
and M6 in saturation at 1.35 V from sf, -40 C to fs, 125 C. Every testbench drives the
non-inverting input from `vcm`.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm |
| vout | output | single-ended output, 2 pF load |
| vcm | output | input common-mode reference |
| ibias | bias | the testbench draws IBIAS out of this pin through the M8 diode |
| vdd, vss | supply | 1.5 V nominal, 1.35 V to 1.65 V |

The specification rows and corners are in `signoff/integrator_ota.limits.toml`, a copy of the
locked file. The current sizing is a first cut from gm/ID estimates, written by
`designs/integrator_ota/first_cut.py` into `designs/integrator_ota/sizing.toml`. It passes DRC
and LVS, and it meets bandwidth, phase margin, slew and supply current at every corner after
extraction. Gain, offset, the project's step rows and the vcm settling row are still open in
`signoff/pending`.

## Figures

The table gives the typical value and the worst corner of each row on the schematic, from
`signoff sim signoff/integrator_ota.toml BENCH --schematic` at commit 5046af3, and the worst
corner after RC extraction, from `signoff run signoff/integrator_ota.toml -j 8` at the same
commit.

| Row | Limit | Typical, schematic | Worst, schematic | Worst, extracted |
|---|---|---|---|---|
| gain | 60 dB or more | 61.6 dB | 56.6 dB (fs, 125 C, 1.35 V) | 55.5 dB (fs, 125 C, 1.35 V) |
| unity-gain bandwidth | 20 MHz or more | 24.0 MHz | 21.3 MHz (ss, 125 C, 1.35 V) | 20.4 MHz (ss, 125 C, 1.35 V) |
| phase margin | 55 deg or more | 68.0 deg | 66.1 deg (ss, 125 C, 1.35 V) | 63.5 deg (ss, 125 C, 1.65 V) |
| slew rate, rise | 8 V/us or more | 16.8 V/us | 15.9 V/us (sf, 125 C, 1.35 V) | 14.8 V/us (sf, 125 C, 1.35 V) |
| slew rate, fall | 8 V/us or more | 16.3 V/us | 15.3 V/us (ss, 125 C, 1.35 V) | 15.2 V/us (ss, 125 C, 1.35 V) |
| supply current | 150 uA or less | 134.1 uA | 144.5 uA (fs, 125 C, 1.65 V) | 148.6 uA (fs, 125 C, 1.65 V) |
| input offset, mean plus and minus 3 sigma | 8 mV or less | -7.0 mV and 10.6 mV | 11.6 mV (fs, 125 C, 1.35 V) | 14.8 mV (fs, 125 C, 1.35 V) |
| input noise at 10 kHz (stretch) | 50 nV/rtHz or less | 238 nV/rtHz | 290 nV/rtHz (fs, 125 C, 1.65 V) | 292 nV/rtHz (fs, 125 C, 1.65 V) |
| PSRR at 10 kHz (stretch) | 60 dB or more | 0.47 dB | 0.43 dB (sf, 125 C, 1.65 V) | 0.43 dB (sf, 125 C, 1.65 V) |
| area (stretch) | 15000 um2 or less | not applicable | not applicable | 5555 um2 |
| gain at vcm - 0.1 V (project) | 60 dB or more | 60.9 dB | 50.8 dB (fs, 125 C, 1.35 V) | 48.5 dB (fs, 125 C, 1.35 V) |
| gain at vcm + 0.1 V (project) | 60 dB or more | 61.8 dB | 58.0 dB (fs, 125 C, 1.35 V) | 57.6 dB (fs, 125 C, 1.35 V) |
| vcm settling (project) | 10 uV or less | 33 mV | 46 mV (ss, 125 C, 1.35 V) | 48 mV (ss, 125 C, 1.35 V) |

Bandwidth and supply current pass after extraction with little room (2% and 1%), so the sizer
must hold them when it replaces the first cut. The noise and PSRR rows are dominated by the vcm reference, which follows the supply
(vcm = VDD - VSG9) and has no filtering. The stretch row for the modulator's SQNDR is not measured
yet.

## Set-up

You need the sky130A PDK under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout and the sign-off
command `signoff`. The project's sign-off is `signoff run signoff/integrator_ota.toml`, and only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails
is listed in `signoff/pending`.

Two commands cover the work:

    make          # builds the netlist and layout of the embedded default sizing
    make test     # runs the tests and the whole sign-off

`make` creates two virtual environments, `.venv` for the project and `.venv-hdl21` for the Hdl21
netlister, and runs `ansatz-sizer run`. `.ci/run` installs what CI needs and calls `make test`.

## Flow

| Step | Command | Writes |
|---|---|---|
| netlist | `ansatz-sizer netlist` | `build/integrator_ota/integrator_ota.spice`, `bias.spice`, `netlist_report.txt` |
| layout | `ansatz-sizer layout` | `build/integrator_ota/layout.tcl`, `.mag`, `.gds`, `.lef` |
| every step | `ansatz-sizer run` | all of the above |
| sign-off | `signoff run signoff/integrator_ota.toml` | `build/signoff/integrator_ota/report.json` |

The LEF is a hand-over view, so a copy is committed as `designs/integrator_ota/integrator_ota.lef`.
Sign-off fails when the LEF just built differs from it. After a change to the sizing or the layout
script, run `ansatz-sizer run` and copy the new LEF over the committed one.

The netlist is written by Hdl21 with sky130-hdl21 in `.venv-hdl21`. Where that step fails, the same
netlist is written as plain SPICE, and `netlist_report.txt` names the path that ran.

Every project ngspice run goes through `ansatz_sizer/spice.py`, which writes the PDK's
`.spiceinit` lines into each run folder. Without `set ngbehavior=hsa` a multi-finger device
carries the wrong current.

## Testbenches

| Bench | Deck | Figures |
|---|---|---|
| ac | quasi-open loop, DC feedback through 1 GOhm and 1 F | gain_db, ugbw_mhz |
| loop | unity feedback, Middlebrook double injection at the output | pm_deg |
| slew | unity feedback, 0.2 V step centred on vcm | sr_rise_vus, sr_fall_vus |
| supply | unity feedback at vcm | idd_ua |
| offset | unity feedback at vcm, one mismatch sample a run | vos_mv |
| noise | input-referred noise at 10 kHz | vn_nvrthz |
| psrr | unity feedback, AC on vdd | psrr_db |
| swing | quasi-open loop with the inputs at vcm - 0.1 V and vcm + 0.1 V | gain_low_db, gain_high_db |
| vcm_load | 1 pF sampling capacitor switched onto vcm at 4.096 MHz | vcm_error_uv |

The ac, loop, slew and swing testbenches take the DC level of vcm through a 1 GOhm and 1 F
low-pass, so they judge the amplifier alone. The noise and psrr testbenches drive the input straight
from vcm, because the modulator uses the same pin as its reference, so the reference's own noise and
supply ripple count in those rows. The swing and vcm_load rows are the project's own, and
`doc/design_review.rst` explains why they exist.

You can run one testbench on the schematic at every corner while you work:

    signoff sim signoff/integrator_ota.toml slew --schematic

The hand checks of every kind of figure are in `tests/test_benches.py`. Each runs the testbench at
typical through the project's runner and compares it with an operating point, a hand calculation or
a second simulation.

## Run times

The times below were measured at commit 5046af3 on a machine with 8 cores. The runs came one after
another, and during the first minutes of the `-j 2` run the schematic testbenches ran on two other
cores.

| Run | Wall time | CPU time |
|---|---|---|
| `signoff run signoff/integrator_ota.toml -j 8` | 8 min 31 s | 64.6 min |
| `signoff run signoff/integrator_ota.toml -j 2` | 32 min 10 s | 62.5 min |
| `.ci/run` on a clean clone with an empty HOME (sign-off with `-j 8`) | 10 min 46 s | 66.4 min |

Sign-off makes 798 ngspice runs on the RC-extracted netlist, which holds about 11,500 resistors.
One offset sample took 4.2 s of CPU in a run of its own, so the 630 samples are about two thirds
of the CPU time. The slew and vcm_load testbenches use gear
integration and a 0.5 ns step, because trapezoidal steps stalled for more than 20 minutes at some
corners on that netlist. On a 2-core machine `.ci/run` is expected to take about 40 minutes, the
sign-off time above plus the tests.
