* relaxed OTA open-loop gain, quasi-open loop
.include $ROOT/build/relaxed_ota/bias.spice
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution, because gmin stepping from zero
* takes over ten times as long on the RC-extracted netlist
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vinp vfb vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}

* take the common mode from vcm, quiet above a nanohertz
rcm vcm ref 1g
ccm ref 0 1
vin vinp ref dc 0 ac 1

* close the loop at DC only
rfb vout vfb 1g
cfb vfb 0 1

.control
ac dec 50 1 10g
let gain = v(vout) / (v(vinp) - v(vfb))
let gain_mag = mag(gain)
let gain_db = db(gain_mag[0])
print gain_db

* read the crossing in MHz, so nothing else rests on a measure that may fail
let frequency_mhz = real(frequency) / 1e6
meas ac ugbw_mhz find frequency_mhz when gain_mag=1 fall=1
.endc
.end
