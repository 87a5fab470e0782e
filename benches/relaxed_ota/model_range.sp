* relaxed OTA output range, inverting unity gain swept past both rails
.include $ROOT/build/relaxed_ota/bias.spice
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution, because gmin stepping from zero
* takes over ten times as long on the RC-extracted netlist
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut ref vsum vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}

* take the common mode from vcm, quiet above a nanohertz
rcm vcm ref 1g
ccm ref 0 1

* invert the input about vcm with 1 MOhm resistors, fed from a copy of ref so that no
* current flows in the 1 GOhm
ecopy copy 0 ref 0 1
vin vin copy dc 0
rin vin vsum 1meg
rfb vsum vout 1meg

.control
* sweep the output from 50 mV above vdd to 50 mV below vss, in 20 mV steps to keep the
* extracted run under half a minute
op
let sweep_start = v(ref) - v(vdd) - 0.05
let sweep_stop = v(ref) + 0.05
dc vin $&sweep_start $&sweep_stop 0.02

* take the ends of the range where the input error has moved 1 mV off a straight line through its
* values 0.1 V either side of vcm. At this block's gain the linear part of the error alone comes
* near 1 mV at the top of the range, so the first block's plain 1 mV from vcm would end it early.
let error = v(vsum) - v(ref)
let drive = v(vin) - v(copy)
meas dc error_mid find error at=0
meas dc error_below find error at=-0.1
meas dc error_above find error at=0.1
let slope_mid = (error_above - error_below) / 0.2
let moved = abs(error - error_mid - slope_mid * drive)
meas dc out_high_v find v(vout) when moved=1e-3 fall=1
meas dc out_low_v find v(vout) when moved=1e-3 rise=1
let headroom_high_v = v(vdd)[0] - out_high_v
let headroom_low_v = out_low_v
print headroom_high_v
print headroom_low_v
.endc
.end
