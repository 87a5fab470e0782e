* relaxed OTA vcm pin loaded by the second integrator's sampling capacitor on both clock edges
.include $ROOT/build/relaxed_ota/bias.spice
.param csample = 0.7p
.param step = 0.1305
.param period = {tclock}
.csparam period = {period}
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}

* charge one capacitor a step above vcm in phase 1 and share it with vcm in phase 2, and the other in
* phase 2 and share it in phase 1. The phase-1 share starts one period late, so that no uncharged
* capacitor is shared and the quiet level at 0.4 of a period is read before any share.
rcm vcm ref 1g
ccm ref 0 1
vstep level ref dc {step}
vphase1 p1 0 pulse(0 1 0 1n 1n {period / 2 - 4n} {period})
vphase2 p2 0 pulse(0 1 {period / 2} 1n 1n {period / 2 - 4n} {period})
vphase1late p1late 0 pulse(0 1 {period} 1n 1n {period / 2 - 4n} {period})
s1 level top1 p1 0 sw_bench
s2 top1 vcm p2 0 sw_bench
cs1 top1 0 {csample}
s3 level top2 p2 0 sw_bench
s4 top2 vcm p1late 0 sw_bench
cs2 top2 0 {csample}
.model sw_bench sw vt=0.5 vh=0.1 ron=100 roff=1e12

* use gear integration and tight tolerances, as the first block's vcm_load bench does
.option method=gear
.option reltol=1e-4 vntol=1e-8 chgtol=1e-18

.control
* sample the end of each phase of the last period, 3.5 ns before its edge
let periods = 3
let tphase1 = (periods - 0.5) * period - 3.5e-9
let tphase2 = periods * period - 3.5e-9
let tstop = tphase2 + 11.08e-9
let tquiet = 0.4 * period
tran 0.5n $&tstop 0 0.5n
meas tran vcm_quiet find v(vcm) at=$&tquiet
meas tran vcm_phase1 find v(vcm) at=$&tphase1
meas tran vcm_phase2 find v(vcm) at=$&tphase2
let error_phase1_uv = abs(vcm_phase1 - vcm_quiet) * 1e6
let error_phase2_uv = abs(vcm_phase2 - vcm_quiet) * 1e6
let vcm_error_uv = (error_phase1_uv + error_phase2_uv + abs(error_phase1_uv - error_phase2_uv)) / 2
print error_phase1_uv error_phase2_uv vcm_error_uv
let t1 = tquiet
meas tran w0 find v(vcm) at=1e-07
meas tran w1 find v(vcm) at=1.6103515625e-07
meas tran w2 find v(vcm) at=2.220703125e-07
meas tran w3 find v(vcm) at=2.8310546875e-07
meas tran w4 find v(vcm) at=3.44140625e-07
meas tran w5 find v(vcm) at=4.0517578125e-07
meas tran w6 find v(vcm) at=4.662109375e-07
meas tran w7 find v(vcm) at=5.272460937500001e-07
meas tran w8 find v(vcm) at=5.8828125e-07
meas tran w9 find v(vcm) at=6.493164062500001e-07
meas tran w10 find v(vcm) at=7.103515625e-07
meas tran top1end find v(xs.top1) at=1e-9

.endc
.end
