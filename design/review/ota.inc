.subckt ota inm inp out vdd vss en n1 ibias=2u m2=10 n2=20 cc=3p rz=15k

* BIAS
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2
ibias pb vss {ibias}

* FIRST STAGE
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2
xpa da inm tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=4
xpb n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=4
xna da da vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
xnb n1 da vss vss sky130_fd_pr__nfet_01v8 W=2 L=1

* SECOND STAGE
xp2 out pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 m={m2}
xn2 out n1 s2 vss sky130_fd_pr__nfet_01v8 W=2 L=1 m={n2}
xsw s2 en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15

* COMPENSATION
cc n1 cz {cc}
rz cz out {rz}
.ends
