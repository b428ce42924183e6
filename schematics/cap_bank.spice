* front-end red and infrared banks, fifty 9.85 um by 9.85 um cap_mim_m3_1 units (200 fF at the nominal corner) a bank,
* top plates on RED and IR, bottom plates on OUT, substrate ring on VSS
.subckt cap_bank RED IR OUT VSS
XR1 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR2 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR3 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR4 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR5 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR6 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR7 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR8 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR9 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR10 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR11 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR12 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR13 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR14 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR15 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR16 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR17 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR18 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR19 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR20 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR21 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR22 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR23 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR24 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR25 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR26 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR27 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR28 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR29 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR30 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR31 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR32 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR33 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR34 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR35 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR36 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR37 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR38 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR39 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR40 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR41 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR42 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR43 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR44 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR45 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR46 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR47 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR48 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR49 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XR50 RED OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI1 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI2 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI3 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI4 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI5 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI6 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI7 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI8 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI9 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI10 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI11 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI12 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI13 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI14 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI15 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI16 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI17 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI18 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI19 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI20 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI21 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI22 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI23 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI24 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI25 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI26 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI27 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI28 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI29 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI30 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI31 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI32 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI33 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI34 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI35 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI36 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI37 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI38 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI39 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI40 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI41 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI42 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI43 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI44 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI45 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI46 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI47 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI48 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI49 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XI50 IR OUT sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
.ends
