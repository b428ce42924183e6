* pfet_01v8 row, four fingers of 1 um by 0.15 um
.subckt row_pfet D G S VDD
XM1 D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM2 D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM3 D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM4 D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends
