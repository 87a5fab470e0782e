# Second integrator's requirement with the first's gain written as text, a test case

# The load is the tile's budget for the quantiser input and the feed-forward capacitors. The
# modulator study and the sizer read this file whole.
[block]
cell = "relaxed_ota"
kit = "sky130"
cload_pf = 1.0

# Sizing margins on the locked limits of signoff/relaxed_ota.limits.toml, the first integrator's as
# they stand in requirements/first_integrator.toml, since no verification of this cell has raised
# them yet. Units as there.
[margins]
gain = 0.1
unity_gain_bandwidth = 0.1
phase_margin_deg = 5
slew = 0.1
supply_current = 0.1
input_offset = 0.4004

# Saturation margin over VDSAT and the half step of the slew bench, as for the first integrator
[headroom]
margin_v = 0.05
step_v = 0.1

# Wiring of this cell's own layout, measured with ansatz-sizer wiring on the RC-extracted netlist of
# the sizing committed at 48dca22 (32.5, 30.3, 26.9, 56.6 and 46.2 fF), each raised by a fifth so that a
# resized layout with longer wires stays inside it. bda, the gate of the reference's sink, which sets
# the vcm pin's impedance that the loop sees through vinp, is measured the same way on the sizing
# committed at 779a5a0 (27.0 fF) and raised by a fifth
[wiring]
x_ff = 39.0
x_to_vout_ff = 36.4
mir_ff = 32.3
tail_ff = 67.9
vout_ff = 55.4
bda_ff = 32.4

# Sizing grid for 10 MHz and 4 V/us into 1 pF within 50 uA, from a hand estimate. A Miller
# capacitor of 0.2 to 0.5 pF needs a pair gm of about 30 uS, so the tail takes 1.25 to 10 uA
# (2 to 16 fingers of 0.625 uA). The second pole above 20 MHz with 1.2 pF on the output needs
# gm6 of about 170 uS, so the output source takes 5 to 40 uA. Offset of 15 mV at 3 sigma with
# its 30% margin leaves a pair sigma of about 3.8 mV, about 16 um2 of pair area. The pairs of 16
# and 20 fingers and the Miller units of 17 and 18 um were added after this grid, with every margin
# spent, left the offset 0.5 mV over its limit at fs_cold_low. The bias row is the first
# integrator's, because the block's own common-mode reference mirrors M8 and M11 as the first's does.
[grid]
ibias_ua = 2.5
bias_finger_ua = 0.625
source_length_um = 2.0
miller = [[10.0, 1], [12.0, 1], [14.0, 1], [16.0, 1], [17.0, 1], [18.0, 1]]
pair_lengths_um = [0.75, 1.0, 1.5]
pair_fingers = [8, 12, 16, 20, 24, 48]
mirror_lengths_um = [0.5, 1.0, 1.5]
mirror_fingers = [2, 4, 8]
second_stage_lengths_um = [0.35, 0.5, 1.0]
nominal_second_stage_length_um = 0.5
least_tail_fingers = 2
most_tail_fingers = 16
output_fingers = [8, 12, 16, 24, 32, 40, 48, 56, 64]
nominal_output_fingers = 16
reference_sink_length_um = 1.0

# Margins are spent in halves, the phase margin before the offset. After extraction the sizing of
# 48dca22 kept 60.6 deg against 56.3 deg predicted, while its offset at 3 sigma of 30 copies came to
# 15.008 mV against 14.96 mV predicted, so the offset keeps what margin it can. Rows are given up in the
# first integrator's order, offset before gain, because the second integrator's offset reaches the
# input divided by the first's gain.
[search]
spend = ["supply_current", "phase_margin_deg", "input_offset", "gain", "unity_gain_bandwidth", "slew"]
steps = 2
relax = ["gain_at_step_low", "gain_at_step_high", "input_offset", "gain"]

# Reference loop of the lab manual, section 4.3, in its own units, as for the first integrator.
# The tone of 1 V against the 2 V full scale is the lab's -6 dBFS, placed on bin 9 (2.25 kHz).
[modulator]
sample_rate_mhz = 4.096
samples = 16384
tone_khz = 2.0
amplitude_v = 1.0
# A point is judged on its least SQNDR over these offsets about amplitude_v, in dB, the set of the
# first integrator's requirement
amplitude_offsets_db = [-0.5, -0.3333, -0.1667, 0.0, 0.1667, 0.3333, 0.5]
band_khz = 8.0
full_scale_v = 2.0
ki1 = 0.3
ki2 = 0.7
kff = 2.0
time_constant = "feedback"
sqndr_min_db = 92.0

# Op-amp figures the search starts from, in the lab's units: the relaxed OTA's locked limits
# (signoff/relaxed_ota.limits.toml, 50 dB, 4 V/us and 10 MHz in the sky130 loop), written to the
# last digit so that the first point of the search is the limits' own. Started from the lab's
# reference point instead, the search ends with the gain above its limit.
[modulator.reference]
gain = 316.22776601683796
slew = 26.666666666666668
gbw = 10

# Search the second integrator's op-amp on the grid below the reference point
[modulator.search]
integrator = "second"
steps_per_decade = 20
decades = 4
passes = 4
order = ["gbw", "slew", "gain"]

# First integrator's op-amp held at the minimums of its own specification
# (signoff/integrator_ota.limits.toml), slew rate in the sky130 loop's volts
[modulator.first]
gain_db = "60 dB"
slew_vus = 8
gbw_mhz = 20

# The sky130 loop is single-ended around vcm, so slew rates scale with its full scale
[modulator.sky130]
full_scale_v = 0.3
