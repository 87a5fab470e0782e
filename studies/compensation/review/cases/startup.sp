* start-up with vdd ramped from zero, unity feedback at vcm
.param ibias = 2.5e-06
.param cload = 2e-12
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}
.option method=gear

.control
save v(vout) v(vcm) v(vdd) v(xdut.x) v(xdut.cz) v(xdut.zg) v(xdut.zr) i(vdd) @m.xdut.xmza_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 10n 40u 0 20n
let ida_ua = -2e6 * @m.xdut.xmza_1.msky130_fd_pr__pfet_01v8_lvt[id]
let vov = v(xdut.zg) - v(xdut.x) - @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[vth]
let idd = -i(vdd) * 1e6
meas tran end_vout find v(vout) at=39.9u
meas tran end_vcm find v(vcm) at=39.9u
meas tran end_x find v(xdut.x) at=39.9u
meas tran end_cz find v(xdut.cz) at=39.9u
meas tran end_zg find v(xdut.zg) at=39.9u
meas tran end_ida_ua find ida_ua at=39.9u
meas tran end_vov find vov at=39.9u
meas tran end_idd_ua find idd at=39.9u
meas tran mid_cz find v(xdut.cz) at=20u
let cz_drift_mv = (end_cz - mid_cz) * 1000
let vout_err_mv = (end_vout - end_vcm) * 1000
print end_vout end_vcm vout_err_mv end_x end_cz cz_drift_mv end_zg end_ida_ua end_vov end_idd_ua
wrdata startup.txt v(vdd) v(vout) v(vcm) v(xdut.x) v(xdut.cz) v(xdut.zg) ida_ua
.endc
.end
