* channel_stage, written by feltile from the layout generator
.subckt channel_stage GA GB OUT S VSS
XPMt0 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt1 N1 GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt2 N1 GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt3 OUT GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt4 OUT GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt5 OUT GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt6 OUT GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt7 N1 GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt8 N1 GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMt9 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb0 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb1 OUT GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb2 OUT GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb3 N1 GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb4 N1 GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb5 N1 GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb6 N1 GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb7 OUT GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb8 OUT GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPMb9 S S S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XMM0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMM1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMM2 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMM3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMM4 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMM5 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMM6 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMM7 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMM8 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
XMM9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
.ends
