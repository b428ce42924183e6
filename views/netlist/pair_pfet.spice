* pair_pfet, written by feltile from the layout generator
.subckt pair_pfet DA DB GA GB S
XMt0 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMt1 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMt2 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMt3 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMt4 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMt5 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMt6 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMt7 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMt8 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMt9 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb0 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb1 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb2 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb3 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb4 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb5 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb6 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb7 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb8 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMb9 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
.ends
