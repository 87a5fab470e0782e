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
`designs/integrator_ota/first_cut.py` into `designs/integrator_ota/sizing.toml`.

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
