* pair_nfet_min, written by feltile from the layout generator
.subckt pair_nfet_min DA DB GA GB VSS
XMt0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt1 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt2 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt3 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt4 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt5 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt6 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt7 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt8 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMt9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb1 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb2 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb3 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb4 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb5 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb6 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb7 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb8 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMb9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
