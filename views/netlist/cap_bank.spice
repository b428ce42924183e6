* cap_bank, written by feltile from the layout generator
.subckt cap_bank RED IR OUT VSS
XC0_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_1 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_2 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_3 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_4 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_5 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_6 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_7 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_8 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_9 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_10 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC0_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_1 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_2 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_3 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_4 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_5 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_6 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_7 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_8 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_9 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_10 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC1_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_1 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_2 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_3 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_4 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_5 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_6 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_7 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_8 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_9 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_10 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_1 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_2 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_3 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_4 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_5 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_6 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_7 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_8 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_9 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_10 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC3_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_1 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_2 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_3 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_4 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_5 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_6 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_7 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_8 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_9 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_10 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC4_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_1 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_2 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_3 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_4 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_5 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_6 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_7 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_8 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_9 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_10 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC5_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_1 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_2 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_3 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_4 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_5 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_6 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_7 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_8 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_9 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_10 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC6_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_1 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_2 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_3 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_4 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_5 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_6 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_7 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_8 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_9 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_10 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC7_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_1 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_2 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_3 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_4 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_5 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_6 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_7 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_8 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_9 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_10 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC8_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_1 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_2 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_3 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_4 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_5 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_6 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_7 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_8 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_9 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_10 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC9_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_1 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_2 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_3 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_4 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_5 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_6 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_7 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_8 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_9 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_10 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC10_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_0 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_1 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_2 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_3 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_4 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_5 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_6 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_7 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_8 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_9 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_10 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC11_11 OUT OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
.ends
