* relaxed OTA slew rate, unity feedback, 0.2 V step about vcm
.include $ROOT/build/relaxed_ota/bias.spice
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution, because gmin stepping from zero
* takes over ten times as long on the RC-extracted netlist
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vinp vout vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}

* take the common mode from vcm, quiet above a nanohertz
rcm vcm ref 1g
ccm ref 0 1

* step from vcm - 0.1 V to vcm + 0.1 V at 50 ns and back at 300 ns
vstep vinp ref pulse(-0.1 0.1 50n 1n 1n 250n 500n)

* use gear integration, because trapezoidal steps stall for minutes on the
* RC-extracted netlist at some corners
.option method=gear

.control
* keep the step count low, because the RC-extracted netlist holds some ten thousand resistors
tran 0.5n 550n 0 0.5n
let slope_vus = deriv(v(vout)) / 1e6
meas tran sr_rise_vus max slope_vus from=50n to=300n
meas tran sr_fall_most min slope_vus from=300n to=550n
let sr_fall_vus = -sr_fall_most
print sr_fall_vus
.endc
.end
