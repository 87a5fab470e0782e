* wiring case, extracted format
.subckt integrator_ota vinp vinn vout vcm ibias vdd vss
X0 vout__label2xt1 x__a_1_2t3 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X1 mir__a_5_6t1 mir__a_5_6t1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 mir__a_5_6t2 vinn tail__w_7_8t1 tail sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.75
X3 vcm bda__a_9_9t1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=0.5
Rw0 x__a_1_2t3 x__a_1_2n4 1.5
Cw0 x__a_1_2t3 vout__label2xt1 20e-15
Cw1 vout__label2xn9 x__a_1_2n4 10e-15
Cw2 x__a_1_2n4 vss 10e-15
Cw3 mir__a_5_6t1 x__a_1_2t3 5e-15
Cw4 vss mir__a_5_6t2 7e-15
Cw5 tail vss 20e-15
Cw6 vdd__label5xt0 tail__w_7_8t1 3e-15
Cw7 vout__label2xt1 vss 50e-15
Cw8 vdd vout__label2xn9 5e-15
Cw9 x__a_1_2t3 x__a_1_2n4 4e-15
Cw10 bda__a_9_9t1 vss 6e-15
Cw11 vcm bda__a_9_9n2 2e-15
.ends
