ota phase margin: loop gain in reset (unity gain through the reset switch) and in integration (the bank in feedback)

* Each case is its own copy of the OTA with the loop broken at INM. The photodiode is 10 pF with 1 GOhm on IN,
* the bank is 50 units of cap_mim_m3_1 behind an IN-side select switch, and cload stands for the unselected bank
* and the wiring on OUT. In integration the 5 pF hold is on OUT as well, and OUT is held at mid-swing or at the top.
.param wsel=0.42 lsel=0.15 wrn=0.42 wrp=0.84 lrst=0.15
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpark park 0 0
vref vref 0 0.3

.subckt reset_case vdd en park vref cload=15p
ib vdd ib 100n
xo inm vref out en park ib vdd 0 ota
cl out 0 {cload}
xrn out vdd in 0 sky130_fd_pr__nfet_01v8 W={wrn} L={lrst}
xrp out 0 in vdd sky130_fd_pr__pfet_01v8 W={wrp} L={lrst}
xsel in vdd top 0 sky130_fd_pr__nfet_01v8 W={wsel} L={lsel}
xbank top out sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult=50 m=50
cpd in 0 10p
rpd in 0 1g
lb in inm 1e6
cb inm ac 1
vac ac 0 dc 0 ac 1
.ends

.subckt integration_case vdd en park vref cload=15p vout=0.87
ib vdd ib 100n
xo inm vref out en park ib vdd 0 ota
cl out 0 {cload}
chold out 0 5p
xsel in vdd top 0 sky130_fd_pr__nfet_01v8 W={wsel} L={lsel}
xbank top out sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult=50 m=50
cpd in 0 10p
rpd in 0 1g
lin inm in 1e6
lout out sh 1e6
vsh sh inm dc {vout-0.3}
cb inm ac 1
vac ac 0 dc 0 ac 1
.ends

xr15 vdd en park vref reset_case cload=15p
xr25 vdd en park vref reset_case cload=25p
xm15 vdd en park vref integration_case cload=15p vout=0.87
xm25 vdd en park vref integration_case cload=25p vout=0.87
xt15 vdd en park vref integration_case cload=15p vout=1.445
xt25 vdd en park vref integration_case cload=25p vout=1.445

.control
set num_threads=1
op
let top = v(xt25.out)
echo "out_top_v = $&top"
ac dec 40 100 100meg
foreach case xr15 xr25 xm15 xm25 xt15 xt25
  let lg_{$case} = -v({$case}.in)/v({$case}.inm)
  let mag_{$case} = db(lg_{$case})
  let ph_{$case} = 180 + 180/pi*cph(lg_{$case})
  meas ac ugf_{$case} when mag_{$case}=0
  meas ac pm_{$case} find ph_{$case} at=ugf_{$case}
end
let pm_reset = min(pm_xr15, pm_xr25)
let pm_int = min(min(pm_xm15, pm_xm25), min(pm_xt15, pm_xt25))
let ugf_reset_mhz = ugf_xr25/1e6
let ugf_int_mhz = ugf_xm25/1e6
echo "pm_reset_deg = $&pm_reset"
echo "pm_int_deg = $&pm_int"
echo "pm_reset_15p_deg = $&pm_xr15"
echo "pm_reset_25p_deg = $&pm_xr25"
echo "pm_mid_15p_deg = $&pm_xm15"
echo "pm_mid_25p_deg = $&pm_xm25"
echo "pm_top_15p_deg = $&pm_xt15"
echo "pm_top_25p_deg = $&pm_xt25"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "ugf_int_mhz = $&ugf_int_mhz"
.endc
.end
