* pair_pfet_u4, written by feltile from the layout generator
.subckt pair_pfet_u4 DA DB GA GB VDD
XMt0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt1 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt2 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt3 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt4 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt5 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt6 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt7 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt8 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt9 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt10 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt11 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt12 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt13 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt14 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt15 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt16 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMt17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb1 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb2 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb3 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb4 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb5 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb6 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb7 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb8 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb9 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb10 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb11 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb12 DA GA VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb13 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb14 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb15 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb16 DB GB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
XMb17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=1
.ends
