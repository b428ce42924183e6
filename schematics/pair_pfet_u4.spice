* pfet_01v8 matched pair with sources on VDD, units of four fingers, sixteen fingers of 3 um by 1 um a side
.subckt pair_pfet_u4 DA DB GA GB VDD
XA DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=1
XB DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=1
.ends
