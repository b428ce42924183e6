* cap_array_centre, written by feltile from the layout generator
.subckt cap_array_centre A B BOT VSS
XC0_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC0_1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC0_2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC0_3 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC0_4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC1_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC1_1 B BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC1_2 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC1_3 B BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC1_4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2_1 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2_2 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2_3 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2_4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC3_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC3_1 B BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC3_2 A BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC3_3 B BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC3_4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC4_0 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC4_1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC4_2 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC4_3 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC4_4 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends
