# Layout test case: a fixed sizing that does not follow the sizer.
# Widths are per finger, lengths and widths in um.

[block]
cell = "integrator_ota"
kit = "sky130"
ibias_ua = 5.0
cload_pf = 2.0

[device.M1]
l = 1.0
w = 2.0
nf = 50

[device.M2]
l = 1.0
w = 2.0
nf = 50

[device.M3]
l = 2.0
w = 1.0
nf = 20

[device.M4]
l = 2.0
w = 1.0
nf = 20

[device.M5]
l = 1.0
w = 2.0
nf = 20

[device.M6]
l = 0.5
w = 1.0
nf = 19

[device.M7]
l = 1.0
w = 2.0
nf = 68

[device.M8]
l = 1.0
w = 2.0
nf = 4

[device.M9]
l = 1.5
w = 2.0
nf = 1

[device.M10]
l = 1.0
w = 2.0
nf = 4

[device.M11]
l = 2.0
w = 1.0
nf = 4

[device.M12]
l = 2.0
w = 1.0
nf = 4

[capacitor.CC]
w = 16.0
l = 16.0
units = 2
