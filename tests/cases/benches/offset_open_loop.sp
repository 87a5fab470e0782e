* integrator OTA open-loop input that puts vout at vcm
.include $ROOT/build/integrator_ota/bias.spice
vdd vdd 0 {vdd}
ib ibias 0 {ibias}
vd vinp vcm dc 0
xdut vinp vcm vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}

.control
dc vd -20m 20m 10u
let error = v(vout) - v(vcm)
meas dc balance when error=0
let vos_open_mv = -balance * 1e3
print vos_open_mv
* read the pin at the balance, where vout sits at vcm as in the bench
meas dc vcm_v find v(vcm) when error=0
print vcm_v
.endc
.end
