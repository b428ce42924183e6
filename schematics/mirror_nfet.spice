* nfet_01v8 1:4 mirror, a diode-connected reference of two 2 um by 4 um fingers and an output of eight
.subckt mirror_nfet REF OUT VSS
XREF REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 mult=2 m=2
XOUT OUT REF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 mult=8 m=8
.ends
