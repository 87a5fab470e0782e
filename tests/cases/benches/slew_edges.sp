* integrator OTA single slew edges, one copy stepped up and one down
.include $ROOT/build/integrator_ota/bias.spice
vdd vdd 0 {vdd}

* step up only
ib ibias 0 {ibias}
xdut up vout_up vout_up vcm ibias vdd 0 integrator_ota
rcm vcm ref 1g
ccm ref 0 1
vup up ref pwl(0 -0.1 50n -0.1 51n 0.1)
cup vout_up 0 {cload}

* step down only
ibdown ibias_down 0 {ibias}
xdown down vout_down vout_down vcm_down ibias_down vdd 0 integrator_ota
rcmdown vcm_down ref_down 1g
ccmdown ref_down 0 1
vdown down ref_down pwl(0 0.1 50n 0.1 51n -0.1)
cdown vout_down 0 {cload}

* use gear integration, because trapezoidal steps stall for minutes on the
* RC-extracted netlist at some corners
.option method=gear

.control
tran 0.5n 300n 0 0.5n
let up_most = vecmax(deriv(v(vout_up))) / 1e6
let down_most = -vecmin(deriv(v(vout_down))) / 1e6
print up_most
print down_most
.endc
.end
