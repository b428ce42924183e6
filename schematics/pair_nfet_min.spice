* nfet_01v8 matched pair at the least size, eight fingers of 0.42 um by 0.15 um a side
.subckt pair_nfet_min DA DB GA GB VSS
XA DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15
XB DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15
.ends
