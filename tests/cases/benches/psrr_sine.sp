* integrator OTA supply rejection from a 10 mV sine on vdd
.include $ROOT/build/integrator_ota/bias.spice
vdd vdd 0 dc {vdd} sin({vdd} 10m 10k)
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}
.options reltol=1e-5

.control
* keep four whole periods and take the 10 kHz component of each
tran 0.1u 500u 100u 0.1u
linearize v(vout) v(vdd)
let angle = 2 * pi * 1e4 * time
let out_ac = v(vout) - mean(v(vout))
let supply_ac = v(vdd) - mean(v(vdd))
let out_power = mean(out_ac * cos(angle))^2 + mean(out_ac * sin(angle))^2
let supply_power = mean(supply_ac * cos(angle))^2 + mean(supply_ac * sin(angle))^2
let psrr_sine_db = 10 * log10(supply_power / out_power)
print psrr_sine_db
.endc
.end
