* ota, extracted by Magic, a few lines of build/extracted/ota.spice at 3f487ad
.subckt ota INM INP OUT EN PARK IBIAS VDD VSS
X1 VDD__label15xt141 pb__label13xt109 tail__label18xt2 VDD__label15xt140 sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=1.5
X9 VSS__label0xt114 da__label17xt30 da__label17xt31 VSS__label0xt113 sky130_fd_pr__nfet_01v8_lvt ad=0.56405 pd=4.18 as=0.56405 ps=4.18 w=3.89 l=4
X11 n1__label8xt10 INP__label7xt19 tail__label18xt58 VDD__label15xt25 sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=4
Rw419 tail tail__label18xn112 13.3154
Rw659 da da__label17xn368 43.0618
Cw8 EN__label3xn0 cz__label2xt11 2.8705e-15
Cw25 EN__label3xn1 cz__label2xt15 2.8705e-15
Cw42 EN__label3xn2 cz__label2xt3 2.8705e-15
Cw59 EN__label3xn4 cz__label2xt7 2.8705e-15
Cw10 EN__label3xn0 n1__label8xn1095 8.21693e-16
Cw27 EN__label3xn1 n1__label8xn1126 8.21693e-16
Cw16 EN__label3xn0 s2__label20xn13 1.47262e-16
Cw236 OUT__label10xt103 PARK__label11xn0 3.27928e-15
Cw250 OUT__label10xt85 PARK__label11xn1 3.27928e-15
Cw264 OUT__label10xt89 PARK__label11xn2 3.27928e-15
Cw278 OUT__label10xt93 PARK__label11xn3 3.27928e-15
Cw238 OUT__label10xt103 VSS 7.4135e-14
Cw252 OUT__label10xt85 VSS 7.4135e-14
Cw266 OUT__label10xt89 VSS 7.4135e-14
Cw280 OUT__label10xt93 VSS 7.4135e-14
Cw295 PARK__label11xn0 cz__label2xt11 2.59345e-15
Cw305 PARK__label11xn1 cz__label2xt15 2.59345e-15
Cw495 enb__label4xt2 nr__label9xn1936 6.47815e-16
Cw496 enb__label4xt2 nr__label9xn4703 6.47815e-16
Cw537 nr__label9xn1936 parkb__label12xn28 1.12143e-15
Cw542 nr__label9xn4703 parkb__label12xn29 1.12143e-15
Cw547 nr__label9xt162 parkb__label12xn30 1.12143e-15
.ends ota
