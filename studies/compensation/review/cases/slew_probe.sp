* slew step with the nulling device probed, unity feedback, 0.2 V step about vcm
.param ibias = 2.5e-06
.param cload = 2e-12
vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
ib ibias 0 {ibias}
xdut vinp vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}
rcm vcm ref 1g
ccm ref 0 1
vstep vinp ref pulse(-0.1 0.1 50n 1n 1n 250n 500n)
.option method=gear

.control
save v(vout) v(vinp) v(xdut.x) v(xdut.cz) v(xdut.zg) @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.1n 550n 0 0.1n
let nfz = NFZ
let slope_vus = deriv(v(vout)) / 1e6
meas tran sr_rise_vus max slope_vus from=50n to=300n
meas tran sr_fall_most min slope_vus from=300n to=550n
let sr_fall_vus = -sr_fall_most

* effective source is the lower of x and cz
let vlow = (v(xdut.x) + v(xdut.cz) - abs(v(xdut.x) - v(xdut.cz))) / 2
let vov = v(xdut.zg) - vlow - @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vds_abs = abs(v(xdut.x) - v(xdut.cz))
let triode = vov - vds_abs
let iz_ua = nfz * @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
meas tran vov_min min vov from=40n to=550n
meas tran vov_start find vov at=45n
meas tran triode_min min triode from=40n to=550n
meas tran vds_max max vds_abs from=40n to=550n
meas tran iz_max_ua max iz_ua from=40n to=550n
meas tran iz_min_ua min iz_ua from=40n to=550n
meas tran x_max max v(xdut.x) from=40n to=550n
meas tran x_min min v(xdut.x) from=40n to=550n
meas tran out_max max v(vout) from=50n to=300n
meas tran out_low find v(vout) at=45n
meas tran out_high find v(vout) at=295n
meas tran out_min min v(vout) from=300n to=550n
meas tran out_end find v(vout) at=545n
let overshoot_rise_mv = (out_max - out_high) * 1000
let undershoot_fall_mv = (out_end - out_min) * 1000
print sr_rise_vus sr_fall_vus vov_start vov_min triode_min vds_max iz_max_ua iz_min_ua x_max x_min overshoot_rise_mv undershoot_fall_mv
wrdata slew_probe.txt v(vout) v(xdut.x) v(xdut.cz) v(xdut.zg) vov vds_abs iz_ua
.endc
.end
