* relaxed OTA open-loop gain at both ends of the slew step
.include $ROOT/build/relaxed_ota/bias.spice
.param step = 0.1
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution, because gmin stepping from zero
* takes over ten times as long on the RC-extracted netlist
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vinp vfb vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}

* hold the input common mode one half step off vcm
rcm vcm ref 1g
ccm ref 0 1
vshift shifted ref dc {-step}
vin vinp shifted dc 0 ac 1

* close the loop at DC only
rfb vout vfb 1g
cfb vfb 0 1

.control
ac dec 10 1 100
let gain_low = mag(v(vout) / (v(vinp) - v(vfb)))
let gain_low_db = db(gain_low[0])
print gain_low_db

alter vshift dc = 0.1
ac dec 10 1 100
let gain_high = mag(v(vout) / (v(vinp) - v(vfb)))
let gain_high_db = db(gain_high[0])
print gain_high_db
.endc
.end
