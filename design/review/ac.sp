OTA loop gain in unity feedback
.param cload=25p
.include corner.inc
.include ota.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 0.3
xo inm vref out vdd 0 en n1 ota
cl out 0 {cload}

* LOOP BREAK
lbig out inm 1e6
cbig inm ac 1
vac ac 0 dc 0 ac 1

.control
set num_threads=1
op
let stage2 = 1e6*@m.xo.xn2.msky130_fd_pr__nfet_01v8[id]
let tail = 1e6*@m.xo.xtail.msky130_fd_pr__pfet_01v8[id]
let drop = 1000*v(xo.s2)
let vdsat = 1000*@m.xo.xn2.msky130_fd_pr__nfet_01v8[vdsat]
echo "tail_ua = $&tail"
echo "stage2_ua = $&stage2"
echo "switch_drop_mv = $&drop"
echo "stage2_vdsat_mv = $&vdsat"

ac dec 50 10 100meg
let lg = -v(out)/v(inm)
let mag = db(lg)
meas ac ugf when mag=0
let ph = 180 + 180/pi*cph(lg)
meas ac pm find ph at=ugf
let gain = db(lg[0])
let gbw = ugf/1e6
echo "gain_db = $&gain"
echo "gbw_mhz = $&gbw"
echo "phase_margin_deg = $&pm"
.endc
.end
