* pfet_01v8_lvt matched pair with its n-well on the common source, eight fingers of 2 um by 0.5 um a side
.subckt pair_pfet DA DB GA GB S
XA DA GA S S sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5
XB DB GB S S sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5
.ends
