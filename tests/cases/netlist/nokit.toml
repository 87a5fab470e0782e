# Netlist test sizing that names the made-up kit nokit, which must be refused.
# Widths are per finger, lengths and widths in um.

[block]
cell = "integrator_ota"
kit = "nokit"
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

[device.M10]
l = 0.35
w = 2.0
nf = 4

[device.M11]
l = 2.0
w = 1.0
nf = 3

[device.MLA]
l = 2
w = 2
nf = 2

[device.MLS]
l = 1
w = 1
nf = 1

[device.MLP]
l = 0.75
w = 2
nf = 14

[device.MLN]
l = 8
w = 1
nf = 1

[device.MB1]
l = 0.75
w = 2
nf = 5

[device.MB2]
l = 0.75
w = 2
nf = 5

[device.MB3]
l = 0.5
w = 1
nf = 1

[device.MB4]
l = 0.5
w = 1
nf = 1

[device.MB5]
l = 2
w = 2
nf = 4

[device.MB6]
l = 0.5
w = 1
nf = 8

[device.MB7]
l = 0.5
w = 1
nf = 1

[device.MB8]
l = 0.5
w = 2
nf = 1

[device.MB9]
l = 0.5
w = 2
nf = 8

[capacitor.CC]
w = 16.0
l = 12.5
units = 3

[device.MRN]
l = 10
w = 0.42
nf = 1

[device.MRP]
l = 10
w = 0.42
nf = 1

[capacitor.CBF]
w = 20
l = 20
units = 1

[capacitor.CFF]
w = 4
l = 4
units = 1

[capacitor.CP]
w = 15
l = 15
units = 1

# The reference's pin level and supply current at each corner, from its own operating point

[level.typical]
vcm_v = 0.512247
idd_ua = 16.537810

[level.tt_cold_low]
vcm_v = 0.387665
idd_ua = 15.409710

[level.tt_cold_high]
vcm_v = 0.400901
idd_ua = 16.719560

[level.tt_hot_low]
vcm_v = 0.666984
idd_ua = 16.621260

[level.tt_hot_high]
vcm_v = 0.681139
idd_ua = 17.730300

[level.ss_cold_low]
vcm_v = 0.329037
idd_ua = 15.725010

[level.ss_cold_high]
vcm_v = 0.342267
idd_ua = 17.126820

[level.ss_hot_low]
vcm_v = 0.612791
idd_ua = 16.648550

[level.ss_hot_high]
vcm_v = 0.626850
idd_ua = 17.817770

[level.ff_cold_low]
vcm_v = 0.446936
idd_ua = 15.089860

[level.ff_cold_high]
vcm_v = 0.460262
idd_ua = 16.311350

[level.ff_hot_low]
vcm_v = 0.716710
idd_ua = 16.928350

[level.ff_hot_high]
vcm_v = 0.731278
idd_ua = 17.985190

[level.sf_cold_low]
vcm_v = 0.240803
idd_ua = 14.488300

[level.sf_cold_high]
vcm_v = 0.253962
idd_ua = 15.654260

[level.sf_hot_low]
vcm_v = 0.521335
idd_ua = 15.815770

[level.sf_hot_high]
vcm_v = 0.535118
idd_ua = 16.825900

[level.fs_cold_low]
vcm_v = 0.539454
idd_ua = 16.212230

[level.fs_cold_high]
vcm_v = 0.552866
idd_ua = 17.660940

[level.fs_hot_low]
vcm_v = 0.799574
idd_ua = 18.607590

[level.fs_hot_high]
vcm_v = 0.815061
idd_ua = 19.838520
