linearity_chained: seven currents from 10 nA to 1 uA chained in one enabled window, 10 us each, OUT read 2 us after each stops, 2 us reset between

* The photodiode is 10 pF with 1 GOhm on IN, and its current leaves IN through vsense, which reads it.
* EN rises at the start with RST high, so the first reset is the start-up.
vdd vdd 0 {vdd}
vref vref 0 0.3
ib vdd ib 100n
ven en 0 pwl(0 0 0.01u {vdd})
vsel sel 0 0
vrst rst 0 pwl(0 {vdd} 3.00u {vdd} 3.01u 0 15.10u 0 15.11u {vdd} 17.10u {vdd} 17.11u 0 29.20u 0 
+ 29.21u {vdd} 31.20u {vdd} 31.21u 0 43.30u 0 43.31u {vdd} 45.30u {vdd} 45.31u 0 57.40u 0 
+ 57.41u {vdd} 59.40u {vdd} 59.41u 0 71.50u 0 71.51u {vdd} 73.50u {vdd} 73.51u 0 85.60u 0 
+ 85.61u {vdd} 87.60u {vdd} 87.61u 0 99.70u 0 99.71u {vdd})
* the controller's parks: 0.8 us from the enable, 0.7 us from each rise of RST
vpark park 0 pwl(0 0 0.01u {vdd} 0.81u {vdd} 0.82u 0 15.10u 0 15.11u {vdd} 15.81u {vdd} 15.82u 0 29.20u 0 29.21u {vdd} 29.91u {vdd} 29.92u 0 43.30u 0 43.31u {vdd} 44.01u {vdd} 44.02u 0
+ 57.40u 0 57.41u {vdd} 58.11u {vdd} 58.12u 0 71.50u 0 71.51u {vdd} 72.21u {vdd} 72.22u 0 85.60u 0 85.61u {vdd} 86.31u {vdd} 86.32u 0 99.70u 0 99.71u {vdd} 100.41u {vdd} 100.42u 0)
xfe vdd 0 in out vref ib en rst sel park frontend
cpd in 0 10p
rpd in 0 1g
vsense in pd 0
iph pd 0 pwl(0 0 3.05u 0 3.06u 10n 13.05u 10n 13.06u 0 17.15u 0 17.16u 30n 27.15u 30n 27.16u 0 
+ 31.25u 0 31.26u 100n 41.25u 100n 41.26u 0 45.35u 0 45.36u 200n 55.35u 200n 55.36u 0 59.45u 0 
+ 59.46u 400n 69.45u 400n 69.46u 0 73.55u 0 73.56u 700n 83.55u 700n 83.56u 0 87.65u 0 87.66u 1u 
+ 97.65u 1u 97.66u 0)

.control
set num_threads=1
tran 5n 102.20u 0 50n
wrdata linearity_chained.txt v(out) i(vsense)
.endc
.end
