* two-net MiM array with an odd net, five units on A (one in the centre) and four on B, 3 um by 3 um cap_mim_m3_1 units,
* bottom plates on BOT, substrate ring on VSS
.subckt cap_array_centre A B BOT VSS
XA1 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XA2 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XA3 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XA4 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XA5 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XB1 B BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XB2 B BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XB3 B BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XB4 B BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends
