* pair_pfet_min, written by feltile from the layout generator
.subckt pair_pfet_min DA DB GA GB S
XMt0 S S S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMt1 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMt2 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMt3 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMt4 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMt5 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMt6 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMt7 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMt8 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMt9 S S S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb0 S S S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb1 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb2 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb3 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb4 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb5 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb6 DA GA S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb7 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb8 DB GB S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMb9 S S S S sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ends
