# Netlist test sizing cut off in the middle of a table, so it is not valid TOML.

[block]
cell = "integrator_ota"
kit = "sky130"
ibias_ua = 5.0
cload_pf = 2.0
clock_mhz = 4.096

[device.M1
l = 1.0
w = 2.
