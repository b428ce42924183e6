* pfet_01v8_lvt input pair of eight 2 um by 0.5 um fingers a side, under an nfet_01v8 1:1 mirror load of four 2 um by 2 um fingers a side
.subckt channel_stage GA GB OUT S VSS
XA N1 GA S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 mult=8 m=8
XB OUT GB S S sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 mult=8 m=8
XREF N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 mult=4 m=4
XOUT OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 mult=4 m=4
.ends
