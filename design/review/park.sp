reset between channels with parked IN and OUT
.param ibias=2u m2=10 n2=20
.param cbank=8.73p cload=15p iph=1u iph_ir=0 wpark=10 clamp=0 nref=0.6
.include corner.inc
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.csparam crosstalk={iph_ir}
.include ota.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 0.3
xo in vref out vdd 0 en n1 ota ibias={ibias} m2={m2} n2={n2}

* BANKS, PHOTODIODE, LOAD
cint in out {cbank}
cun out vref {cbank}
cout out 0 {cload-cbank}
cpd in 0 10p
rpd in 0 1g
cinp in 0 1p
iph in 0 pwl(0 0 5.05u 0 5.06u {iph} 15.05u {iph} 15.06u 0 17.6u 0 17.61u {iph_ir} 27.6u {iph_ir} 27.61u 0)

* SWITCHES
xrn in rst out 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
xrp in rstb out vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xpi in park vref 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
xpo out park vref 0 sky130_fd_pr__nfet_01v8 W={wpark} L=0.15

* N1 CLAMP
xcl n1 clamp nref 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
vnref nref 0 {nref}

* RESET, PARK AND CLAMP PHASES
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 15.55u 0 15.56u {vdd} 17.55u {vdd} 17.56u 0)
vrstb rstb 0 pwl(0 0 5u 0 5.01u {vdd} 15.55u {vdd} 15.56u 0 17.55u 0 17.56u {vdd})
vpark park 0 pwl(0 0 15.55u 0 15.56u {vdd} 16.25u {vdd} 16.26u 0)
vclamp clamp 0 pwl(0 0 15.55u 0 15.56u {clamp*vdd} 16.25u {clamp*vdd} 16.26u 0)

.control
set num_threads=1
tran 2n 31u 0 5n

* PARK AND SETTLE
meas tran vref_out find v(out) at=4.99u
meas tran vref_in find v(in) at=4.99u
meas tran n1_ref find v(n1) at=4.99u
meas tran out_top find v(out) at=15.5u
meas tran out_parkend find v(out) at=16.25u
meas tran t_park when v(out)=0.31 fall=1 from=15.55u
meas tran n1_min min v(n1) from=15.5u to=17.55u
meas tran n1_parkend find v(n1) at=16.25u
meas tran out_max_after max v(out) from=16.25u to=17.55u
meas tran out_min_after min v(out) from=16.25u to=17.55u
meas tran out_end find v(out) at=17.54u
meas tran in_end find v(in) at=17.54u
let dev = abs(v(out) - vref_out)
meas tran t_last_1mv when dev=1m fall=LAST from=15.6u to=19.9u

let park_10mv = 1e6*(t_park - 15.55u)
let park_err = 1000*(out_parkend - 0.3)
let peak_after = 1000*(out_max_after - vref_out)
let dip_after = 1000*(out_min_after - vref_out)
let err_out = 1000*(out_end - vref_out)
let err_in = 1000*(in_end - vref_in)
let settle = 1e6*(t_last_1mv - 15.55u)
echo "out_top_v = $&out_top"
echo "park_10mv_us = $&park_10mv"
echo "park_residual_mv = $&park_err"
echo "n1_ref_v = $&n1_ref"
echo "n1_min_v = $&n1_min"
echo "n1_at_park_end_v = $&n1_parkend"
echo "out_peak_after_park_mv = $&peak_after"
echo "out_dip_after_park_mv = $&dip_after"
echo "out_error_at_rst_fall_mv = $&err_out"
echo "in_error_at_rst_fall_mv = $&err_in"
echo "settle_1mv_from_reset_start_us = $&settle"

* INFRARED READING ON THE SAME BANK
if crosstalk > 0
  meas tran red_read find v(out) at=15.55u
  meas tran ir_read find v(out) at=28.1u
  let mismatch = 100*((ir_read - vref_out)/(red_read - vref_out) - 1)
  echo "red_read_v = $&red_read"
  echo "ir_read_v = $&ir_read"
  echo "gain_mismatch_pct = $&mismatch"
end

wrdata wave.txt v(out) v(in) v(n1) i(vref)
.endc
.end
