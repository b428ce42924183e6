* row_nfet_lvt, written by feltile from the layout generator
.subckt row_nfet_lvt D G S VSS
XM0 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XM3 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
.ends
