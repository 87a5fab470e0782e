# Second integrator's requirement with 0 dB of gain for the first, a test case

# The load is the tile's budget for the quantiser input and the feed-forward capacitors. No sizer
# builds this cell yet, so only the modulator study reads this file.
[block]
cell = "relaxed_ota"
kit = "sky130"
cload_pf = 1.0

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
gain_db = 0
slew_vus = 8
gbw_mhz = 20

# The sky130 loop is single-ended around vcm, so slew rates scale with its full scale
[modulator.sky130]
full_scale_v = 0.3
