# First integrator for a 3.072 MHz modulator with a 6 kHz band and a 1.5 pF load, a test case

[block]
cell = "integrator_ota"
kit = "sky130"
cload_pf = 1.5

# Sizing margins on the locked limits, raised by 'ansatz-sizer verify' after a miss.
# gain, bandwidth and slew are fractions of the limit, the phase margin is in degrees,
# the supply margin is a fraction below the maximum, the offset a fraction above the prediction.
[margins]
gain = 0.1
unity_gain_bandwidth = 0.1
phase_margin_deg = 5
slew = 0.1
supply_current = 0.1
input_offset = 0.3

# Saturation margin over VDSAT, and the half step of the slew bench about vcm
[headroom]
margin_v = 0.05
step_v = 0.1

# Wiring from signoff extract of the first sizer output, the pair's gate coupling to the
# mirror node counted on mir. bda, the gate of the reference's sink, which sets the vcm pin's
# impedance that the loop sees through vinp, is from ansatz-sizer wiring on the RC-extracted
# netlist of the sizing committed at 3f832b1 (32.0 fF)
[wiring]
x_ff = 80.0
x_to_vout_ff = 35.0
mir_ff = 68.0
tail_ff = 345.0
vout_ff = 95.0
bda_ff = 32.0

# Sizing grid, enumerated in a fixed order. The bias is held at the point an earlier, wider grid
# chose, because the reference's pfet sources and nfet sink mirror M8 and M11. Lengths in um, each
# at least the kit's least for its device (0.35 um for pfet_01v8_lvt, 0.15 um for nfet_01v8_lvt),
# and the Miller units as [side_um, units]. Every tail finger count from the least to the most is tried.
[grid]
ibias_ua = 2.5
bias_finger_ua = 0.625
source_length_um = 2.0
miller = [[14.0, 1], [16.0, 1], [18.0, 1], [20.0, 1], [17.0, 2], [20.0, 2]]
pair_lengths_um = [0.75, 1.0, 1.5, 2.0]
pair_fingers = [24, 48, 96]
mirror_lengths_um = [0.5, 1.0, 1.5]
mirror_fingers = [4, 8, 16]
second_stage_lengths_um = [0.35, 0.5, 1.0]
nominal_second_stage_length_um = 0.5
least_tail_fingers = 2
most_tail_fingers = 40
output_fingers = [8, 12, 16, 24, 32, 40, 48, 56, 64, 80, 96, 112, 128, 144, 160, 192, 224]
nominal_output_fingers = 40
reference_sink_length_um = 1.0

# When no candidate meets every row, the margins above are spent in the order of spend, each to
# zero, and only then are rows given up in the order of relax, the project's own rows first. The
# modulator takes the first integrator's offset as a DC term, so offset is the first row of the
# specification to go, and stability and speed are never given up.
[search]
spend = ["supply_current", "input_offset", "phase_margin_deg", "gain", "unity_gain_bandwidth", "slew"]
relax = ["gain_at_step_low", "gain_at_step_high", "input_offset", "gain"]

# Reference loop of the lab manual, section 4.3, in its own units. The tone of 1 V against the
# 2 V full scale is the lab's -6 dBFS. The model places the tone on the nearest odd bin of the
# record, ties upward. At 3.072 MHz a bin is 187.5 Hz, so 2 kHz falls between bins 10 and 11 and
# runs at 2.0625 kHz (bin 11). time_constant "feedback"
# settles with 1/(2 pi GBW beta), "lab" with the lab code model's 1/(2 pi GBW).
[modulator]
sample_rate_mhz = 3.072
samples = 16384
tone_khz = 2.0
amplitude_v = 1.0
# A point is judged on its least SQNDR over these offsets about amplitude_v, in dB: seven evenly
# over a 1 dB window about -6 dBFS, a step of 1/6 dB. At +1 dB (-5 dBFS) the ideal loop itself
# gives only 92.95 dB, which leaves nothing to judge an op-amp by.
amplitude_offsets_db = [-0.5, -0.3333, -0.1667, 0.0, 0.1667, 0.3333, 0.5]
band_khz = 6.0
full_scale_v = 2.0
ki1 = 0.3
ki2 = 0.7
kff = 2.0
time_constant = "feedback"
sqndr_min_db = 92.0

# Op-amp figures the search starts from, kept in the second integrator throughout
[modulator.reference]
gain = 10000
slew = 20
gbw = 40

# Grid below the reference point, and the most passes of the one-at-a-time scans. The op-amp's
# current buys GBW and slew rate and its lengths buy gain, so those two take the margin first.
[modulator.search]
steps_per_decade = 20
decades = 4
passes = 4
order = ["gbw", "slew", "gain"]

# The sky130 loop is single-ended around vcm, so slew rates scale with its full scale
[modulator.sky130]
full_scale_v = 0.3
