* cap_array_three, written by feltile from the layout generator
.subckt cap_array_three A B C BOT VSS
XC0_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC0_1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC0_2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC0_3 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC0_4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC0_5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_1 A BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_2 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_3 C BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_4 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC1_5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_1 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_2 C BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_3 B BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_4 A BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2_5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_3 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3_5 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends
