* nfet_01v8 matched pair, eight fingers of 1 um by 0.5 um a side
.subckt pair_nfet DA DB GA GB VSS
XA DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XB DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
.ends
