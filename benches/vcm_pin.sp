* integrator OTA vcm pin: output resistance, supply rejection and noise of the pin alone
.include $ROOT/build/integrator_ota/bias.spice
vdd vdd 0 dc {vdd} ac 0

* start the operating point near the loop's own solution
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}

* drive a test current into the pin, so v(vcm) reads its impedance in ohms
itest 0 vcm dc 0 ac 1

.control
* read the pin's noise first, because a noise run after other analyses names its plots apart
noise v(vcm) itest dec 10 10k 100k
setplot noise1
let pin_noise_nvrthz = onoise_spectrum[0] * 1e9
print pin_noise_nvrthz

ac dec 10 10k 100k
let rout_ohm = mag(v(vcm)[0])
print rout_ohm

* ripple the supply with the test current off
alter @itest[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 10k 100k
let pin_psrr_db = -db(v(vcm)[0])
print pin_psrr_db
.endc
.end
