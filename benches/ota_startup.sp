ota start-up: 20 us powered down in unity gain with OUT parked at VREF, then EN rises

* OUT stays parked and PARK clamps n1 and CZ for the first 0.8 us after EN rises, as the controller does in the front
* end's start-up. 20 nA flows into OUT from the enable, so an OTA that never wakes drifts out of the
* 1 mV band.
.param cload=25p
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20u 0 20.01u {vdd})
venb enb 0 pwl(0 {vdd} 20.81u {vdd} 20.82u 0)
vpark park 0 pwl(0 0 20u 0 20.01u {vdd} 20.81u {vdd} 20.82u 0)
vref vref 0 0.3
ib vdd ib 100n
xo out vref out en park ib vdd 0 ota
cl out 0 {cload}
xpk out enb vref 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15
idrift 0 out pwl(0 0 20u 0 20.01u 20n)

.control
set num_threads=1
tran 5n 50u 0 20n
meas tran level find v(out) at=50u
let dev = abs(v(out) - level)
meas tran late max dev from=45u to=50u
meas tran last when dev=1m cross=LAST from=20u to=50u
let startup_us = 1e6*(last - 20u)
echo "level_v = $&level"
if late < 0.5m
  echo "startup_us = $&startup_us"
else
  echo "OUT has not settled: it moves by more than 0.5 mV in the last 5 us"
end
.endc
.end
