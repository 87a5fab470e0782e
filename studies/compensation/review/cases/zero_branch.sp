* Miller branch zero, x driven and vout held at AC ground
.param ibias = 2.5e-06
.param cload = 2e-12
vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 xn integrator_ota_xport
cl vout 0 {cload}

* force x and vout through switches that are open for the first operating point
rxf xn xs 1e12
vxs xs 0 dc 0 ac 1
rof vout os 1e12
vos os 0 dc 0 ac 0

.control
op
let cc = @c.xdut.xcc1.c1[capacitance]
let gm6 = 81 * @m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let rz = RZEXPR
let zero_formula_mhz = 1 / (2 * pi * cc * (1 / gm6 - rz)) / 1e6
let vx0 = v(xn)
let vo0 = v(vout)
print cc gm6 rz zero_formula_mhz vx0 vo0

* close the switches at the same operating point
alter vxs dc = vx0
alter vos dc = vo0
alter rxf resistance = 1e-3
alter rof resistance = 1e-3
op
let vx1 = v(xn)
let vo1 = v(vout)
let gm6_forced = 81 * @m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[gm]
print vx1 vo1 gm6_forced
ac dec 40 100k 10g
* current into the held output from M6 and the Miller branch, per volt on x
let ratio = -i(vos) / v(xn)
wrdata zero_branch.txt ratio
.endc
.end
