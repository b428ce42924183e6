off-state leakage of single devices
.param w=1 l=0.15
.include corner.inc
.option gmin=1e-18 abstol=1e-18 reltol=1e-6
.csparam w={w}

vdd vdd 0 {vdd}

* PFET OFF, GATE AND SOURCE AT VDD
vp dp 0 0
xp dp vdd vdd vdd sky130_fd_pr__pfet_01v8 W={w} L={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}

* NFET OFF, DRAIN AT VDD
vn vdd dn 0
xn dn 0 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}

.control
set num_threads=1
op
let pfet = 1e12*i(vp)/w
let nfet = 1e12*i(vn)/w
echo "pfet_ioff_pa_per_um = $&pfet"
echo "nfet_ioff_pa_per_um = $&nfet"
.endc
.end
