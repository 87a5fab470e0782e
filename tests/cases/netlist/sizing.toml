# Netlist test sizing with even, odd and single finger counts and lengths off the 0.5 um grid.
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
l = 0.35
w = 2.0
nf = 21

[device.M6]
l = 0.15
w = 1.0
nf = 19

[device.M7]
l = 0.35
w = 2.0
nf = 68

[device.M8]
l = 0.35
w = 2.0
nf = 4

[device.M9]
l = 1.5
w = 2.0
nf = 1

[device.M10]
l = 0.35
w = 2.0
nf = 4

[device.M11]
l = 2.0
w = 1.0
nf = 3

[device.M12]
l = 2.0
w = 1.0
nf = 3

[capacitor.CC]
w = 16.0
l = 12.5
units = 3
