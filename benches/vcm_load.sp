* integrator OTA vcm pin loaded by a switched 1 pF sampling capacitor at the requirement's clock
.include $ROOT/build/integrator_ota/bias.spice
.param csample = 1p
.param kick = 0.45
.param period = {tclock}
.csparam period = {period}
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution, because gmin stepping from zero
* takes over ten times as long on the RC-extracted netlist
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}

* charge the capacitor 0.45 V above vcm in phase 1, share it with vcm in phase 2
rcm vcm ref 1g
ccm ref 0 1
vkick level ref dc {kick}
vphase1 p1 0 pulse(0 1 0 1n 1n {period / 2 - 4n} {period})
vphase2 p2 0 pulse(0 1 {period / 2} 1n 1n {period / 2 - 4n} {period})
s1 level top p1 0 sw_bench
s2 top vcm p2 0 sw_bench
cs top 0 {csample}
.model sw_bench sw vt=0.5 vh=0.1 ron=100 roff=1e12

* use gear integration, because trapezoidal steps stall for minutes on the
* RC-extracted netlist at some corners
.option method=gear

* tighten the tolerances, because the defaults (about 0.7 mV at vcm) cannot resolve the 10 uV row
.option reltol=1e-4 vntol=1e-8 chgtol=1e-18

.control
* sample the end of the third phase 2, 3 periods less 3.5 ns
let tsample = 3 * period - 3.5e-9
let tstop = tsample + 11.08e-9
let tquiet = 0.4 * period
tran 0.5n $&tstop 0 0.5n
meas tran vcm_quiet find v(vcm) at=$&tquiet
meas tran vcm_sampled find v(vcm) at=$&tsample
let vcm_error_uv = abs(vcm_sampled - vcm_quiet) * 1e6
print vcm_error_uv
.endc
.end
