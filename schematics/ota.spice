* Two-stage Miller OTA of the front end: pfet_01v8_lvt input pair, nfet_01v8_lvt mirror load and second stage,
* power-down source switch, MiM compensation with a triode nulling device, IBIAS bias and the n1 clamp
.subckt ota INM INP OUT EN PARK IBIAS VDD VSS

* BIAS AND CLAMP LEVEL
XB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.33 L=2 mult=1 m=1
XB1 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.33 L=2 mult=32 m=32
XBS PB EN BD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 mult=1 m=1
XBP PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 mult=8 m=8
XBU PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 mult=1 m=1
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 mult=1 m=1
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 mult=1 m=1

* FIRST STAGE
XT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 mult=8 m=8
XA DA INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=4 mult=12 m=12
XB N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=4 mult=12 m=12
XNA DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10.65 L=4 mult=4 m=4
XNB N1 DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10.65 L=4 mult=4 m=4

* SECOND STAGE
XP2 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 mult=30 m=30
XN2 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 mult=40 m=40
XS2 S2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 mult=1 m=1

* COMPENSATION
XRZ N1 VDD CZ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.25 mult=1 m=1
XC1 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC2 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC3 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC4 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC5 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC6 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC7 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC8 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* N1 CLAMP IN THE PARK AND IN POWER-DOWN
XCL N1 PARK IBIAS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 mult=1 m=1
XCD N1 ENB IBIAS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 mult=1 m=1
.ends
