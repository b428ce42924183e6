ota gain: open-loop gain with OUT held at the bottom (0.25 V) and the top (1.445 V) of the swing

* OUT is held by a DC path through a large inductor with a level shift, and the loop is broken at INM
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpark park 0 0
vref vref 0 0.3
iblow vdd iblow 100n
ibhigh vdd ibhigh 100n

* BOTTOM OF THE SWING
xlow inml vref outl en park iblow vdd 0 ota
cll outl 0 25p
llow outl shl 1e6
vshl shl inml dc -0.05
cbl inml acl 1
vacl acl 0 dc 0 ac 1

* TOP OF THE SWING
xhigh inmh vref outh en park ibhigh vdd 0 ota
clh outh 0 25p
lhigh outh shh 1e6
vshh shh inmh dc 1.145
cbh inmh ach 1
vach ach 0 dc 0 ac 1

.control
set num_threads=1
op
let out_low = v(outl)
let out_high = v(outh)
let drop = 1000*v(xlow.s2)
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "switch_drop_mv = $&drop"
ac dec 10 1 100
let gl = db(-v(outl)/v(inml))
let gh = db(-v(outh)/v(inmh))
let gain_low = gl[0]
let gain_high = gh[0]
echo "gain_low_db = $&gain_low"
echo "gain_high_db = $&gain_high"
.endc
.end
