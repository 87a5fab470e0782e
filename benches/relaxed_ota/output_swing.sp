* relaxed OTA open-loop gain with both inputs at vcm and the output held either side of it
.include $ROOT/build/relaxed_ota/bias.spice
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vinp vinn vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}

* hold both inputs at vcm; the DC loop through vlevel puts vout that far from vcm
rcm vcm ref 1g
ccm ref 0 1
vin vinp ref dc 0 ac 1
vlevel vout vtap dc -0.18
rfb vtap vinn 1g
cfb vinn 0 1

.control
* 0.18 V is past the 176.3 mV from vcm that the loop moves the second integrator's output
ac dec 10 1 100
let gain_low = mag(v(vout) / (v(vinp) - v(vinn)))
let gain_low_db = db(gain_low[0])
print gain_low_db

alter vlevel dc = 0.18
ac dec 10 1 100
let gain_high = mag(v(vout) / (v(vinp) - v(vinn)))
let gain_high_db = db(gain_high[0])
print gain_high_db
.endc
.end
