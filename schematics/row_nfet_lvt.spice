* nfet_01v8_lvt row, four fingers of 1 um by 0.15 um
.subckt row_nfet_lvt D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XM3 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XM4 D G S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
.ends
