startup: 20 us powered down with RST high, then EN rises, with 20 nA into IN from the enable

* A dead OTA lets the 20 nA ramp IN and OUT (1.6 mV/us on the 12 pF of IN), so it never settles
* within the 1 mV band. The photodiode is 10 pF with 1 GOhm on IN.
vdd vdd 0 {vdd}
vref vref 0 0.3
ib vdd ib 100n
ven en 0 pwl(0 0 20u 0 20.01u {vdd})
vrst rst 0 {vdd}
vsel sel 0 0
* the controller's start-up park, 0.8 us from the enable
vpark park 0 pwl(0 0 20u 0 20.01u {vdd} 20.81u {vdd} 20.82u 0)
xfe vdd 0 in out vref ib en rst sel park frontend
cpd in 0 10p
rpd in 0 1g
idrift 0 in pwl(0 0 20u 0 20.01u 20n)

.control
set num_threads=1
tran 5n 52u 0 20n
wrdata startup.txt v(out) v(en)
.endc
.end
