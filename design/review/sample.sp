red sample onto a 5 pF hold after the integration
.param iph=1u hold_on=0 previous=0.3
.include corner.inc
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.csparam hold_on={hold_on}
.csparam previous={previous}
.include ota.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 0.3
xo in vref out vdd 0 en n1 ota

* BANKS, PHOTODIODE, LOAD
cint in out 8.73p
cun out vref 8.73p
cout out 0 6.27p
cpd in 0 10p
rpd in 0 1g
cinp in 0 1p
iph in 0 pwl(0 0 5.05u 0 5.06u {iph} 15.05u {iph} 15.06u 0)
xrn in rst out 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
xrp in rstb out vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vrstb rstb 0 pwl(0 0 5u 0 5.01u {vdd})

* HOLD
* The hold starts at the previous reading and samples OUT from 15.1 us to 15.6 us when hold_on is 1.
xsn out smp hold 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xsp out smpb hold vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
chold hold 0 5p
xqn hold pre vold 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
xqp hold preb vold vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
vold vold 0 {previous}
vsmp smp 0 pwl(0 0 15.1u 0 15.11u {hold_on*vdd} 15.6u {hold_on*vdd} 15.61u 0)
vsmpb smpb 0 pwl(0 {vdd} 15.1u {vdd} 15.11u {vdd-hold_on*vdd} 15.6u {vdd-hold_on*vdd} 15.61u {vdd})
vpre pre 0 pwl(0 {vdd} 15u {vdd} 15.01u 0)
vpreb preb 0 pwl(0 0 15u 0 15.01u {vdd})

.control
set num_threads=1
let errors = vector(4)
let index = 0

* PHOTOCURRENT LEVELS
foreach current 100n 400n 700n 1u
  alterparam iph = $current
  reset
  tran 2n 22u 0 5n
  meas tran out_before find v(out) at=15.09u
  meas tran out_taken find v(out) at=15.6u
  meas tran hold_taken find v(hold) at=15.62u
  meas tran out_2us find v(out) at=17.05u
  meas tran out_final find v(out) at=21.9u
  meas tran kick_min min v(out) from=15.1u to=15.6u
  let taken = hold_on*hold_taken + (1 - hold_on)*out_taken
  let err = 1000*(taken - out_final)
  let fraction = (taken - out_final)/(previous - out_final)
  let err_start = 1000*(out_before - out_final)
  let err_2us = 1000*(out_2us - out_final)
  let kick = 1000*(kick_min - out_before)
  let errors[index] = err
  let index = index + 1
  echo "sample_error_mv_$current = $&err"
  echo "fraction_of_step_$current = $&fraction"
  echo "error_at_start_mv_$current = $&err_start"
  echo "error_2us_mv_$current = $&err_2us"
  echo "out_kick_mv_$current = $&kick"
end

* END-POINT LINE
* The levels are equally spaced, so the line is linear in the index.
let line = errors[0] + (errors[3] - errors[0])*vector(4)/3
let deviation = abs(errors - line)
let endpoint = maximum(deviation)
echo "endpoint_deviation_mv = $&endpoint"
.endc
.end
