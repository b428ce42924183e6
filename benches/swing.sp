swing: 2.5 uA for 10 us onto the red bank, so OUT runs into the top of its swing

vdd vdd 0 {vdd}
vref vref 0 0.3
ib vdd ib 100n
ven en 0 pwl(0 0 0.01u {vdd})
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vsel sel 0 0
vpark park 0 pwl(0 0 0.01u {vdd} 0.81u {vdd} 0.82u 0)
xfe vdd 0 in out vref ib en rst sel park frontend
cpd in 0 10p
rpd in 0 1g
iph in 0 pwl(0 0 5.05u 0 5.06u 2.5u 15.05u 2.5u 15.06u 0)

.control
set num_threads=1
tran 5n 15.5u 0 10n
wrdata swing.txt v(out) v(rst)
.endc
.end
