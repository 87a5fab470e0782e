# Test case written for tests/test_offset_factor.py in the format of ansatz-sizer offset-factor.
[sizing]
M1 = [1, 2, 24]
M3 = [0.5, 1, 8]

[process.tt]
corner = "typical"
samples = 120
measured_sigma_mv = 5.0
predicted_sigma_mv = 4.0
factor = 1.25

[process.ss]
corner = "ss_cold_low"
samples = 120
measured_sigma_mv = 4.0
predicted_sigma_mv = 4.0
factor = 1.0

[process.ff]
corner = "ff_cold_low"
samples = 120
measured_sigma_mv = 4.0
predicted_sigma_mv = 4.0
factor = 1.0

[process.sf]
corner = "sf_cold_low"
samples = 120
measured_sigma_mv = 4.0
predicted_sigma_mv = 4.0
factor = 1.0

[process.fs]
corner = "fs_cold_low"
samples = 120
measured_sigma_mv = 4.0
predicted_sigma_mv = 4.0
factor = 1.0
