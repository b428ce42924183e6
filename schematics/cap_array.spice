* two-net MiM array, four 5 um by 5 um cap_mim_m3_1 units a net, top plates on A and B, bottom plates on BOT, substrate ring on VSS
.subckt cap_array A B BOT VSS
XA1 A BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XA2 A BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XA3 A BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XA4 A BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XB1 B BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XB2 B BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XB3 B BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XB4 B BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
