# Layout test case: a fixed sizing that does not follow the sizer.
# Widths are per finger, lengths and widths in um.

[block]
cell = "integrator_ota"
kit = "sky130"
ibias_ua = 5.0
cload_pf = 2.0
clock_mhz = 4.096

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

[device.M10]
l = 1.0
w = 2.0
nf = 4

[device.M11]
l = 2.0
w = 1.0
nf = 4

[device.MRN]
l = 10.0
w = 0.42
nf = 1

[device.MRP]
l = 10.0
w = 0.42
nf = 1

[device.MLA]
l = 1.5
w = 2.0
nf = 2

[device.MLN]
l = 10.0
w = 1.0
nf = 1

[device.MLP]
l = 0.75
w = 2.0
nf = 12

[device.MLS]
l = 1.0
w = 1.0
nf = 1

[device.MB1]
l = 0.75
w = 2.0
nf = 4

[device.MB2]
l = 0.75
w = 2.0
nf = 4

[device.MB3]
l = 0.5
w = 1.0
nf = 1

[device.MB4]
l = 0.5
w = 1.0
nf = 1

[device.MB5]
l = 2.0
w = 2.0
nf = 4

[device.MB6]
l = 0.5
w = 1.0
nf = 6

[device.MB7]
l = 0.5
w = 1.0
nf = 1

[device.MB8]
l = 0.5
w = 2.0
nf = 1

[device.MB9]
l = 0.5
w = 2.0
nf = 6

[capacitor.CC]
w = 16.0
l = 16.0
units = 2

[capacitor.CBF]
w = 20.0
l = 20.0
units = 1

[capacitor.CFF]
w = 4.0
l = 4.0
units = 1

[capacitor.CP]
w = 15.0
l = 15.0
units = 1

# The reference's level, which the layout does not read
[level.typical]
vcm_v = 0.5
idd_ua = 16.0
