* mirror_nfet, written by feltile from the layout generator
.subckt mirror_nfet REF OUT VSS
XM0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM1 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM2 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM3 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM4 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM5 REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM6 REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM7 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM8 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM9 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM10 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
.ends
