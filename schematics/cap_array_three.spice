* three-net MiM array in the ratio 1:2:1, 4 um by 4 um cap_mim_m3_1 units, bottom plates on BOT, substrate ring on VSS
.subckt cap_array_three A B C BOT VSS
XA1 A BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XA2 A BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XB1 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XB2 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XB3 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XB4 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1 C BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2 C BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends
