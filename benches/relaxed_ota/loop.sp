* relaxed OTA loop gain, unity feedback with vinp on the own vcm pin as in use,
* Middlebrook double injection
.include $ROOT/build/relaxed_ota/bias.spice
vdd vdd 0 {vdd}

* start the operating point near the loop's own solution, because gmin stepping from zero
* takes over ten times as long on the RC-extracted netlist
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}

ib ibias 0 {ibias}
xdut vcm vfb vout vcm ibias vdd 0 relaxed_ota
cl vout 0 {cload}

* break the loop at the output, the amplifier and load on vout, the feedback on vfb
vinject vfb vout dc 0 ac 1
iinject 0 vout dc 0 ac 0

.control
* inject a voltage, then a current
ac dec 50 1k 10g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1k 10g

* combine the two ratios, the branch current of vinject flowing from vfb to vout
let voltage_ratio = -ac1.v(vout) / ac1.v(vfb)
let current_ratio = (1 + ac2.vinject#branch) / (-ac2.vinject#branch)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac loop_phase_deg find loop_phase when loop_mag=1 fall=1
let pm_deg = 180 + loop_phase_deg
print pm_deg
.endc
.end
