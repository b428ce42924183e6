* front end whose OTA lacks the mirror output device xnb
.subckt ota INM INP OUT EN PARK IBIAS VDD VSS
XB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.335 l=2 mult=1 m=1
XA DA INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=4 mult=12 m=12
XNA DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.665 l=4
+ mult=4 m=4
.ends ota

.subckt frontend VDD VSS IN OUT VREF IBIAS EN RST SEL PARK
xota IN VREF OUT EN PARK IBIAS VDD VSS ota
XMRSN OUT RST IN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1
XR1 OUT VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1 m=1
.ends
