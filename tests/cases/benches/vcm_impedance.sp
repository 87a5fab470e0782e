* integrator OTA vcm pin impedance, small signal
.include $ROOT/build/integrator_ota/bias.spice
vdd vdd 0 {vdd}
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}
iprobe 0 vcm dc 0 ac 1

.control
ac dec 100 100 10g
let impedance = mag(v(vcm))
let r_ohm = impedance[0]
print r_ohm
let corner_level = r_ohm / sqrt(2)
meas ac corner_hz when impedance=$&corner_level fall=1
.endc
.end
