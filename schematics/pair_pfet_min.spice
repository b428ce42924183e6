* pfet_01v8_lvt matched pair at the least size, eight fingers of 0.42 um by 0.35 um a side
.subckt pair_pfet_min DA DB GA GB S
XA DA GA S S sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.35
XB DB GB S S sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.35
.ends
