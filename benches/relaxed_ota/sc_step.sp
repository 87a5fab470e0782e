* relaxed OTA one switched-capacitor step of the second integrator at the requirement's clock
.include $ROOT/build/relaxed_ota/bias.spice
.param csample = 0.7p
.param cintegrate = {csample / 0.7}
.param step = 0.1305
.param period = {tclock}
.csparam period = {period}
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

* sample the first integrator's largest output (130.5 mV from vcm in the sky130 loop) on Cs2 in
* phase 1, and move the charge into the integrating capacitor (ki2 = 0.7) in phase 2
ecopy copy 0 ref 0 1
vstep level copy dc {step}
vphase1 p1 0 pulse(0 1 0 1n 1n {period / 2 - 4n} {period})
vphase2 p2 0 pulse(0 1 {period / 2} 1n 1n {period / 2 - 4n} {period})
s1 level top p1 0 sw_bench
s2 bottom copy p1 0 sw_bench
s3 top copy p2 0 sw_bench
s4 bottom vsum p2 0 sw_bench
cs top bottom {csample}
ci vsum vout {cintegrate}
.model sw_bench sw vt=0.5 vh=0.1 ron=100 roff=1e12

* hold the integrator's DC level without a reset switch
rhold vsum vout 1g

* use gear integration, because trapezoidal steps stall for minutes on the
* RC-extracted netlist at some corners
.option method=gear

.control
* read the output at the end of phase 1 and at the end of phase 2
let tstart = period / 2 - 3.5e-9
let tend = period - 3.5e-9
tran 0.5n $&tend 0 0.5n
meas tran out_start_v find v(vout) at=$&tstart
meas tran out_end_v find v(vout) at=$&tend
let out_step_mv = (out_end_v - out_start_v) * 1e3
print out_step_mv
.endc
.end
