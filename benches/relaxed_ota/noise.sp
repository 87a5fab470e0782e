* relaxed OTA input-referred noise, unity feedback
.include $ROOT/build/relaxed_ota/bias.spice
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution, because gmin stepping from zero
* takes over ten times as long on the RC-extracted netlist
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vinp vout vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}

* drive the input from vcm, so the reference's own noise counts
vin vinp vcm dc 0 ac 1

.control
* ngspice has no noise analysis under KLU, which the sign-off configuration asks for
option sparse
* start the sweep on 10 kHz, so the first point is the figure
noise v(vout) vin dec 10 10k 100k
setplot noise1
let vn_nvrthz = inoise_spectrum[0] * 1e9
print vn_nvrthz
.endc
.end
