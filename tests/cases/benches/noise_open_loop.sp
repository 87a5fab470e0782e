* integrator OTA open-loop output noise over open-loop gain
.include $ROOT/build/integrator_ota/bias.spice
vdd vdd 0 {vdd}
ib ibias 0 {ibias}
xdut vinp vfb vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}
vin vinp vcm dc 0 ac 1
rfb vout vfb 1g
cfb vfb 0 1

.control
ac dec 10 10k 100k
let open_gain = mag(v(vout)[0])
noise v(vout) vin dec 10 10k 100k
setplot noise1
let vn_open_nvrthz = onoise_spectrum[0] / ac1.open_gain * 1e9
print vn_open_nvrthz
.endc
.end
