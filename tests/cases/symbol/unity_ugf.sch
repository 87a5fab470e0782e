v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator_ota in unity feedback: 2 pF load, vinp on the vcm pin, loop broken at the output by Vinject and Iinject} -420 -340 0 0 0.4 0.4 {}
C {integrator_ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -40 0 0 {name=p1 lab=vinp}
C {lab_pin.sym} -100 -20 0 0 {name=p2 lab=vinn}
C {lab_pin.sym} -100 40 0 0 {name=p3 lab=ibias}
C {lab_pin.sym} 100 -20 0 1 {name=p4 lab=vout}
C {lab_pin.sym} 100 20 0 1 {name=p5 lab=vcm}
C {lab_pin.sym} 0 -100 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=p7 lab=vss}
C {vsource.sym} -400 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -230 0 0 {name=p8 lab=vdd}
C {gnd.sym} -400 -170 0 0 {name=l1 lab=GND}
C {vsource.sym} -300 -200 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -300 -230 0 0 {name=p9 lab=vss}
C {gnd.sym} -300 -170 0 0 {name=l2 lab=GND}
C {isource.sym} -200 -200 0 0 {name=Ib value=\{ibias\}}
C {lab_pin.sym} -200 -230 0 0 {name=p10 lab=ibias}
C {gnd.sym} -200 -170 0 0 {name=l3 lab=GND}
C {vsource.sym} 250 -200 0 0 {name=Vcm value=0 savecurrent=false}
C {lab_pin.sym} 250 -230 0 0 {name=p11 lab=vcm}
C {lab_pin.sym} 250 -170 0 0 {name=p12 lab=vinp}
C {vsource.sym} -300 200 0 0 {name=Vinject value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=p14 lab=vinn}
C {lab_pin.sym} -300 230 0 0 {name=p15 lab=vout}
C {isource.sym} -200 200 2 0 {name=Iinject value="dc 0 ac 0"}
C {lab_pin.sym} -200 170 0 0 {name=p16 lab=vout}
C {gnd.sym} -200 230 0 0 {name=l5 lab=GND}
C {capa.sym} 250 200 0 0 {name=CL m=1 value=2p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 170 0 0 {name=p17 lab=vout}
C {gnd.sym} 250 230 0 0 {name=l6 lab=GND}
C {code_shown.sym} -420 300 0 0 {name=loop_gain only_toplevel=false value="
.nodeset v(vout)=\{vdd - 0.8\} v(vcm)=\{vdd - 0.8\}
.control
ac dec 50 1k 10g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1k 10g
let voltage_ratio = -ac1.v(vout) / ac1.v(vinn)
let current_ratio = (1 + ac2.vinject#branch) / (-ac2.vinject#branch)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac loop_phase_deg find loop_phase when loop_mag=1 fall=1
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + loop_phase_deg
print ugf_mhz
print pm_deg
.endc
"}
