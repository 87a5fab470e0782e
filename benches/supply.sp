* integrator OTA supply current, unity feedback at vcm
.include $ROOT/build/integrator_ota/bias.spice
vdd vdd 0 {vdd}
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}
.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
