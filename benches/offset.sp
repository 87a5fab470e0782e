* integrator OTA input offset, unity feedback at vcm
.include $ROOT/build/integrator_ota/bias.spice
vdd vdd 0 {vdd}
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}
.control
op
let vos_mv = (v(vout) - v(vcm)) * 1e3
print vos_mv
.endc
.end
