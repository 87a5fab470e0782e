* integrator OTA vcm pin noise with the buffer's input on a noiseless source at the level
.include $ROOT/build/integrator_ota/bias.spice
.param level = 0.5
vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 lvl integrator_ota_fixed_level
cl vout 0 {cload}
itest 0 vcm dc 0 ac 1
vlevel lvl 0 dc {level} ac 0

.control
noise v(vcm) itest dec 10 10k 100k
setplot noise1
let buffer_noise_nvrthz = onoise_spectrum[0] * 1e9
print buffer_noise_nvrthz
alter @itest[acmag] = 0
alter @vlevel[acmag] = 1
ac dec 10 10k 100k
let follower_gain = mag(v(vcm)[0])
print follower_gain
.endc
.end
