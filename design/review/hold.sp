hold-node leakage of the off devices of a T-switch
.param w=0.42 l=0.15 offset=0 driven=0
.include corner.inc
.option gmin=1e-18 abstol=1e-19 reltol=1e-7

vdd vdd 0 {vdd}

* The middle node sits at the hold voltage plus the buffer offset. With driven set to 1
* the bodies follow the middle node instead of sitting at the rails.

* NFET, HOLD AT 0.3 V, 0.8 V AND 1.45 V
vhn1 hn1 0 0.3
vmn1 mn1 0 {0.3+offset}
vbn1 bn1 0 {driven*(0.3+offset)}
xn1 hn1 0 mn1 bn1 sky130_fd_pr__nfet_01v8 W={w} L={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
vhn2 hn2 0 0.8
vmn2 mn2 0 {0.8+offset}
vbn2 bn2 0 {driven*(0.8+offset)}
xn2 hn2 0 mn2 bn2 sky130_fd_pr__nfet_01v8 W={w} L={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
vhn3 hn3 0 1.45
vmn3 mn3 0 {1.45+offset}
vbn3 bn3 0 {driven*(1.45+offset)}
xn3 hn3 0 mn3 bn3 sky130_fd_pr__nfet_01v8 W={w} L={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}

* PFET, HOLD AT 0.3 V, 0.8 V AND 1.45 V
vhp1 hp1 0 0.3
vmp1 mp1 0 {0.3+offset}
vbp1 bp1 0 {driven*(0.3+offset) + (1-driven)*vdd}
xp1 hp1 vdd mp1 bp1 sky130_fd_pr__pfet_01v8 W={w} L={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
vhp2 hp2 0 0.8
vmp2 mp2 0 {0.8+offset}
vbp2 bp2 0 {driven*(0.8+offset) + (1-driven)*vdd}
xp2 hp2 vdd mp2 bp2 sky130_fd_pr__pfet_01v8 W={w} L={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
vhp3 hp3 0 1.45
vmp3 mp3 0 {1.45+offset}
vbp3 bp3 0 {driven*(1.45+offset) + (1-driven)*vdd}
xp3 hp3 vdd mp3 bp3 sky130_fd_pr__pfet_01v8 W={w} L={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}

.control
set num_threads=1
op
let n300 = 1e15*abs(i(vhn1))
let n800 = 1e15*abs(i(vhn2))
let n1450 = 1e15*abs(i(vhn3))
let p300 = 1e15*abs(i(vhp1))
let p800 = 1e15*abs(i(vhp2))
let p1450 = 1e15*abs(i(vhp3))
echo "nfet_leak_fa_300mv = $&n300"
echo "nfet_leak_fa_800mv = $&n800"
echo "nfet_leak_fa_1450mv = $&n1450"
echo "pfet_leak_fa_300mv = $&p300"
echo "pfet_leak_fa_800mv = $&p800"
echo "pfet_leak_fa_1450mv = $&p1450"

* TRANSMISSION GATE
* The two junction currents have opposite signs. Their magnitudes are added to bound the droop of 5 ms on 5 pF.
let gate = vector(3)
let gate[0] = n300 + p300
let gate[1] = n800 + p800
let gate[2] = n1450 + p1450
let gate_min = minimum(gate)
let gate_max = maximum(gate)
let droop_min = gate_min*1e-15*5m/5p*1000
let droop_max = gate_max*1e-15*5m/5p*1000
echo "tgate_min_fa = $&gate_min"
echo "tgate_max_fa = $&gate_max"
echo "tgate_droop_min_mv = $&droop_min"
echo "tgate_droop_max_mv = $&droop_max"
.endc
.end
