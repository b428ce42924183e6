* mirror_pfet, written by feltile from the layout generator
.subckt mirror_pfet REF OUT VDD
XM0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM1 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM2 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM3 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM4 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM5 REF REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM6 REF REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM7 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM8 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM9 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM10 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
.ends
