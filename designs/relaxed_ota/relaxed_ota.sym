v {xschem version=3.4.7 file_version=1.2
* relaxed_ota symbol, written by ansatz-sizer symbol from PORTS in ansatz_sizer/topology.py.
* Generated file: change the generator (ansatz_sizer/symbol.py), not this file.
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vinp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vinn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vout dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vcm dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vinp} -75 -46.25 0 0 0.2 0.2 {}
T {vinn} -75 -26.25 0 0 0.2 0.2 {}
T {vout} 75 -26.25 0 1 0.2 0.2 {}
T {vcm} 75 13.75 0 1 0.2 0.2 {}
T {ibias} -75 33.75 0 0 0.2 0.2 {}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 62.5 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12.5 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
