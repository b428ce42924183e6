* row_pfet_lvt, written by feltile from the layout generator
.subckt row_pfet_lvt D G S VDD
XM0 D G S VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XM1 D G S VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XM2 D G S VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XM3 D G S VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
.ends
