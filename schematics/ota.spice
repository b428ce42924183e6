* Two-stage Miller OTA of the front end: pfet_01v8_lvt input pair, nfet_01v8_lvt mirror load and second stage,
* power-down source switch, MiM compensation with a triode nulling device, IBIAS bias and the park clamp
.subckt ota INM INP OUT EN PARK IBIAS VDD VSS

* BIAS
XB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.335 L=2 mult=1 m=1
XB1 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.335 L=2 mult=38 m=38
XBS PB EN BD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 mult=1 m=1
XBP PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 mult=10 m=10
XBU PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 mult=1 m=1

* FIRST STAGE
XT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 mult=10 m=10
XA DA INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=4 mult=12 m=12
XB N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=4 mult=12 m=12
XNA DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12.665 L=4 mult=4 m=4
XNB N1 DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12.665 L=4 mult=4 m=4

* SECOND STAGE
XP2 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 mult=34 m=34
XN2 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 mult=43 m=43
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

* CLAMP OF N1 AND CZ TO A REPLICA OF THE SECOND STAGE, IN THE PARK ONLY
XPI PARKB PARK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 mult=1 m=1
XPN PARKB PARK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 mult=1 m=1
XRP RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 mult=24 m=24
XRS NR PARKB RS VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 mult=1 m=1
XRN NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 mult=74 m=74
XCL N1 PARK NR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 mult=1 m=1
XCZ CZ PARK NR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 mult=1 m=1
.ends
