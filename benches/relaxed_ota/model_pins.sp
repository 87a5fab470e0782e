* relaxed OTA pins for the behavioural model: vcm level and resistance, bias pin, input capacitance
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
vin vinp ref dc 0 ac 0

* close the loop at DC only
rfb vout vfb 1g
cfb vfb 0 1

* drive a test current into the vcm pin
itest 0 vcm dc 0 ac 0

.control
op
let vcm_v = v(vcm)
print vcm_v
let bias_drop_v = v(vdd) - v(ibias)
print bias_drop_v

* draw 10% more bias current for the pin's slope, then restore it
let bias_a = @ib[dc]
let raised_a = 1.1 * bias_a
alter @ib[dc] = raised_a
op
let bias_ohm = (v(vdd) - v(ibias) - op1.bias_drop_v) / (op1.raised_a - op1.bias_a)
print bias_ohm
alter @ib[dc] = op1.bias_a

* read the capacitance of vinp at 1 MHz in the open loop, vinn held by its 1 F
alter @vin[acmag] = 1
ac lin 1 1meg 1meg
let cin_ff = -imag(i(vin)) / (2 * pi * 1e6) * 1e15
print cin_ff

* read the vcm pin's resistance at 10 kHz
alter @vin[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 10k 10k
let vcm_ohm = mag(v(vcm))
print vcm_ohm
.endc
.end
