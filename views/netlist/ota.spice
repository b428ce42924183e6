* ota, written by feltile from the layout generator
.subckt ota INM INP OUT EN PARK IBIAS VDD VSS
Xota_pair_Mt0 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt1 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt2 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt3 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt4 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt5 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt6 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt7 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt8 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt9 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt10 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt11 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt12 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt13 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt14 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt15 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt16 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt17 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt18 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt19 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt20 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt21 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt22 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt23 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt24 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mt25 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb0 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb1 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb2 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb3 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb4 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb5 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb6 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb7 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb8 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb9 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb10 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb11 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb12 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb13 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb14 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb15 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb16 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb17 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb18 DA INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb19 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb20 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb21 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb22 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb23 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb24 N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pair_Mb25 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4
Xota_pfets_RP_0 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_1 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_2 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_3 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_4 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_5 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_6 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_7 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_8 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_9 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_10 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_11 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_12 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_13 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_14 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_15 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_16 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_17 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_18 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_19 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_20 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_21 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_22 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_23 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_24 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_25 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_26 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_27 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_28 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_29 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_30 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_31 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_32 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_33 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_34 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_35 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_36 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_37 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_38 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_39 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_40 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_41 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_42 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_43 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_44 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_45 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_46 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_47 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_48 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_49 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_50 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_51 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_52 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_53 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_54 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_55 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_56 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_57 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_58 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_59 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RP_60 RS PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5
Xota_pfets_RS_0 NR PARKB RS VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5
Xota_pfets_RS_1 NR PARKB RS VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5
Xota_pfets_RS_2 NR PARKB RS VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5
Xota_pfets_RS_3 NR PARKB RS VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5
Xota_pfets_BU_0 PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
Xota_pfets_KP_0 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2
Xota_pfets_FP_0 PB PARKB PB2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5
Xota_pfets_FU_0 PB2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
Xota_pfets_PI_0 PARKB PARK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
Xota_load_M0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_load_M1 DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_load_M2 DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_load_M3 N1 DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_load_M4 N1 DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_load_M5 N1 DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_load_M6 N1 DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_load_M7 DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_load_M8 DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_load_M9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.89 L=4
Xota_pmos_M0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M1 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M2 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M3 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M4 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M5 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M6 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M7 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M8 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M9 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M10 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M11 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M12 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M13 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M14 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M15 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M16 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M17 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M18 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M19 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M20 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M21 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M22 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M23 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M24 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M25 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M26 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M27 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M28 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M29 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M30 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M31 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M32 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M33 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M34 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M35 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M36 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M37 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M38 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M39 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M40 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M41 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M42 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M43 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M44 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M45 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M46 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M47 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M48 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M49 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M50 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M51 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M52 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M53 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M54 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M55 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M56 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M57 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M58 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M59 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M60 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M61 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M62 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M63 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M64 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M65 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M66 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M67 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M68 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M69 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M70 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M71 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M72 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M73 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M74 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M75 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M76 OUT PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_pmos_M77 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5
Xota_second_N2_0 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_1 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_2 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_3 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_4 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_5 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_6 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_7 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_8 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_9 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_10 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_11 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_12 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_13 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_14 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_15 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_16 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_17 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_18 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_19 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_20 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_21 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_22 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_23 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_24 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_25 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_26 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_27 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_28 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_29 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_30 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_31 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_32 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_33 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_34 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_35 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_36 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_37 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_38 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_39 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_40 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_N2_41 OUT N1 S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_S2_0 S2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
Xota_second_RZ_0 N1 VDD CZ VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1.25
Xota_second_CL_0 N1 PARK NR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
Xota_second_CZ_0 CZ PARK NR VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15
Xota_second_RN_0 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_1 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_2 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_3 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_4 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_5 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_6 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_7 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_8 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_9 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_10 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_11 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_12 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_13 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_14 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_15 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_16 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_17 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_18 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_19 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_20 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_21 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_22 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_23 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_24 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_25 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_26 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_27 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_28 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_29 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_30 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_31 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_32 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_33 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_second_RN_34 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_0 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_1 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_2 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_3 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_4 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_5 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_6 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_7 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_8 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_9 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_10 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_11 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_12 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_13 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_14 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_15 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_16 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_17 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_18 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_19 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_20 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_21 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_22 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_23 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_24 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_25 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_26 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_27 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_28 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_29 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_30 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_31 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_32 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_33 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_34 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_35 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_36 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_37 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_38 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_39 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_40 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_41 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_42 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_43 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_44 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_45 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_46 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_47 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_48 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_49 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_50 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_51 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_52 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_53 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_54 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_55 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_56 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_57 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_58 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_59 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_60 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_61 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_62 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_63 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_64 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_65 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_66 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_67 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_68 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RN_69 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_filter_RF_0 PB VDD PB2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xota_filter_FN_0 PB PARK PB2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xota_filter_BS_0 PB EN BD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
Xota_switch_RN_0 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_1 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_2 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_3 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_4 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_5 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_6 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_7 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_8 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_9 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_10 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_11 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_12 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_13 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_14 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_15 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_16 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_17 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_18 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_19 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_20 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_21 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_22 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_23 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_24 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_25 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_26 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_27 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_28 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_29 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_30 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_31 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_32 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_33 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_34 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_35 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_36 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_37 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_38 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_39 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_40 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_41 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_42 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_43 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_44 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_45 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_46 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_47 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_48 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_49 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_50 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_51 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_52 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_53 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_54 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_55 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_56 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_57 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_58 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_59 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_60 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_61 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_62 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_63 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_64 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_65 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_66 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_67 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_68 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_69 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_70 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_RN_71 NR NR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xota_switch_KN_0 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xota_switch_PN_0 PARKB PARK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xota_bias_M0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M1 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M2 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M3 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M4 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M5 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M6 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M7 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M8 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M9 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M10 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M11 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M12 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M13 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M14 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M15 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M16 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M17 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M18 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M19 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M20 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M21 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M22 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M23 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M24 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M25 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M26 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M27 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M28 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M29 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M30 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M31 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M32 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M33 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M34 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M35 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M36 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M37 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M38 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M39 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M40 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M41 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M42 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M43 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M44 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M45 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M46 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M47 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M48 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M49 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M50 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M51 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M52 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M53 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M54 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M55 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M56 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M57 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M58 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M59 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M60 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M61 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M62 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M63 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M64 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M65 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M66 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M67 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M68 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M69 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M70 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M71 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M72 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M73 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M74 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M75 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M76 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M77 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M78 BD IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
Xota_bias_M79 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.67 L=2
XCC_C0_0 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C0_1 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C0_2 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C0_3 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C0_4 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C0_5 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C1_0 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C1_1 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C1_2 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C1_3 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C1_4 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C1_5 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C2_0 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C2_1 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C2_2 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCC_C2_3 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
XCK_C0 PB ENB sky130_fd_pr__cap_mim_m3_1 W=40 L=40
.ends
