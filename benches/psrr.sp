psrr: supply rejection in reset, AC on VDD, OUT against the ripple at 10 kHz

vdd vdd 0 dc {vdd} ac 1
vref vref 0 0.3
ib vdd ib 100n
ven en 0 {vdd}
vrst rst 0 {vdd}
vsel sel 0 0
vpark park 0 0
xfe vdd 0 in out vref ib en rst sel park frontend
cpd in 0 10p
rpd in 0 1g

.control
set num_threads=1
ac dec 10 100 1meg
meas ac gain_10k find vdb(out) at=10k
let psrr = -gain_10k
echo "psrr_db = $&psrr"
.endc
.end
