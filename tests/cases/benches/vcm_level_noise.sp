* integrator OTA noise of the vcm reference's level node, vcm pin bench circuit
.include $ROOT/build/integrator_ota/bias.spice
vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}
itest 0 vcm dc 0 ac 1

.control
* read the noise first, because a noise run after other analyses names its plots apart
noise v(xdut.level) itest dec 10 10k 100k
setplot noise1
let level_noise_nvrthz = onoise_spectrum[0] * 1e9
print level_noise_nvrthz
op
let level_v = v(xdut.level)
print level_v
.endc
.end
