* relaxed OTA supply current, unity feedback at vcm
.include $ROOT/build/relaxed_ota/bias.spice
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution, because gmin stepping from zero
* takes over ten times as long on the RC-extracted netlist
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}
.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
