* row_pfet, written by feltile from the layout generator
.subckt row_pfet D G S VDD
XM0 D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM1 D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM2 D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM3 D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends
