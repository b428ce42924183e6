* pair_nfet, written by feltile from the layout generator
.subckt pair_nfet DA DB GA GB VSS
XMt0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMt1 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMt2 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMt3 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMt4 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMt5 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMt6 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMt7 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMt8 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMt9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb1 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb2 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb3 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb4 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb5 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb6 DA GA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb7 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb8 DB GB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMb9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
.ends
