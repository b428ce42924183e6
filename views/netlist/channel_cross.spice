* channel_cross, written by feltile from the layout generator
.subckt channel_cross GA GB OUT S VSS
XPMt0 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt1 OUT GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt2 OUT GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt3 N1 GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt4 N1 GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt5 N1 GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt6 N1 GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt7 OUT GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt8 OUT GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt9 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb0 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb1 N1 GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb2 N1 GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb3 OUT GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb4 OUT GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb5 OUT GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb6 OUT GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb7 N1 GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb8 N1 GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb9 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMM0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
XMM1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
XMM2 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
XMM3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
XMM4 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
XMM5 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
XMM6 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
XMM7 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
XMM8 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
XMM9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.25
.ends
