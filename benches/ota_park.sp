ota park: reset between channels after a full-scale red reading, with the park and the clamp of n1 and CZ

* 1 uA for 10 us onto the bank, the 2 us sample, then the reset: RST, the parking switches and PARK
* for 0.7 us, then 1.3 us of settling in unity gain. OUT must be back within 1 mV of its level before
* the reading when RST falls. The banks are 50 units of cap_mim_m3_1, so they follow the corner.
.param wrn=0.42 wrp=0.84 lrst=0.15 wpin=2 wpout=8 lpark=0.15 cload=25p
vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 0.3
ib vdd ib 100n
xo in vref out en park ib vdd 0 ota

* BANKS, PHOTODIODE, LOAD
xint in out sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult=50 m=50
xunsel vref out sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult=50 m=50
cout out 0 {cload - 10p}
cpd in 0 10p
rpd in 0 1g
iph in 0 pwl(0 0 5.05u 0 5.06u 1u 15.05u 1u 15.06u 0)

* SWITCHES
xrn in rst out 0 sky130_fd_pr__nfet_01v8 W={wrn} L={lrst}
xrp in rstb out vdd sky130_fd_pr__pfet_01v8 W={wrp} L={lrst}
xpi in park vref 0 sky130_fd_pr__nfet_01v8 W={wpin} L={lpark}
xpo out park vref 0 sky130_fd_pr__nfet_01v8 W={wpout} L={lpark}

* PHASES: READING FROM 5 US, SAMPLE TO 17.05 US, RESET TO 19.05 US WITH THE PARK TO 17.75 US
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 17.05u 0 17.06u {vdd} 19.05u {vdd} 19.06u 0)
vrstb rstb 0 pwl(0 0 5u 0 5.01u {vdd} 17.05u {vdd} 17.06u 0 19.05u 0 19.06u {vdd})
vpark park 0 pwl(0 0 17.05u 0 17.06u {vdd} 17.75u {vdd} 17.76u 0)

.control
set num_threads=1
tran 2n 20u 0 5n
meas tran level find v(out) at=4.99u
meas tran top find v(out) at=17.0u
meas tran end find v(out) at=19.04u
let step_v = top - level
let error_mv = 1000*(end - level)
echo "step_v = $&step_v"
echo "park_error_mv = $&error_mv"
.endc
.end
