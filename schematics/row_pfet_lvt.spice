* pfet_01v8_lvt row, four fingers of 1 um by 0.35 um
.subckt row_pfet_lvt D G S VDD
XM1 D G S VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XM2 D G S VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XM3 D G S VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XM4 D G S VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
.ends
