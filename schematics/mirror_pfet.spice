* pfet_01v8 1:4 mirror with sources on VDD, a diode-connected reference of two 4 um by 2 um fingers and an output of eight
.subckt mirror_pfet REF OUT VDD
XREF REF REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 mult=2 m=2
XOUT OUT REF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 mult=8 m=8
.ends
