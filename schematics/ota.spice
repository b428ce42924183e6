* Two-stage Miller OTA of the front end: pfet_01v8_lvt input pair in an n-well on VDD, nfet_01v8_lvt mirror load
* and second stage, power-down source switch, MiM compensation with a triode nulling device, IBIAS bias with a
* filtered gate for the second-stage load, a start-up kick of the PMOS bias, and the park clamp
.subckt ota INM INP OUT EN PARK IBIAS VDD VSS

* BIAS
XB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2 mult=2 m=2
XB1 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2 mult=76 m=76
XBS PB EN BD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 mult=1 m=1
XBP PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 mult=12 m=12
XBU PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 mult=1 m=1

* START-UP KICK: ENB falls as EN rises and pulls PB down through XCK; in power-down ENB returns slowly
XKN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 mult=1 m=1
XKP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 mult=1 m=1
XCK PB ENB sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* FIRST STAGE
XT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 mult=24 m=24
XA DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 mult=24 m=24
XB N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 mult=24 m=24
XNA DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4 mult=4 m=4
XNB N1 DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4 mult=4 m=4

* FILTERED GATE OF THE SECOND-STAGE LOAD, BYPASSED IN THE PARK AND HELD AT VDD WHILE EN IS LOW
XRF PB VDD PB2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 mult=1 m=1
XFN PB PARK PB2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 mult=1 m=1
XFP PB PARKB PB2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 mult=1 m=1
XFU PB2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 mult=1 m=1

* SECOND STAGE
XP2 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5 mult=40 m=40
XN2 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 mult=42 m=42
XS2 S2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 mult=1 m=1

* COMPENSATION
XRZ N1 VDD CZ VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1.25 mult=1 m=1
XC1 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC2 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC3 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC4 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC5 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC6 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC7 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC8 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC9 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC10 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC11 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC12 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC13 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC14 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC15 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XC16 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9

* CLAMP OF N1 AND CZ TO A REPLICA OF THE SECOND STAGE, IN THE PARK ONLY
XPI PARKB PARK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 mult=1 m=1
XPN PARKB PARK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 mult=1 m=1
XRP RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 mult=61 m=61
XRS NR PARKB RS VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 mult=1 m=1
XRN NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 mult=177 m=177
XCL N1 PARK NR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 mult=1 m=1
XCZ CZ PARK NR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 mult=1 m=1
.ends
