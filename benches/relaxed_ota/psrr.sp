* relaxed OTA supply rejection, unity feedback
.include $ROOT/build/relaxed_ota/bias.spice
vdd vdd 0 dc {vdd} ac 1

* start the operating point near the loop's own solution, because gmin stepping from zero
* takes over ten times as long on the RC-extracted netlist
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
cl vout 0 {cload}

* drive the input straight from vcm, so the reference's supply ripple counts
xdut vcm vout vout vcm ibias vdd 0 relaxed_ota

.control
ac dec 10 10k 100k
let psrr_db = -db(v(vout)[0])
print psrr_db
.endc
.end
