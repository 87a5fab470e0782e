* relaxed OTA common-mode level of its own reference, in unity feedback
.include $ROOT/build/relaxed_ota/bias.spice
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vcm vout vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}

.control
op
let vcm_mv = v(vcm) * 1000
print vcm_mv
.endc
.end
