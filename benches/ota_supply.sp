ota supply: VDD current powered down and enabled, and the replica's clamp level against the second stage's gate in reset

* IBIAS comes from its own source, so the VDD figures hold only the OTA's own current.
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vzero zero 0 0
ven en 0 {vdd}
vref vref 0 0.3
ib1 vdd2 ib1 100n
ib2 vdd2 ib2 100n

* POWERED DOWN, OUT AND INM PARKED AT VREF
xoff vref vref vref zero zero ib1 vdd 0 ota

* ENABLED IN UNITY GAIN AT THE RESET LEVEL, CLAMP OPEN
xon out vref out en zero ib2 vdd3 0 ota
vdd3 vdd3 0 {vdd}
cl out 0 25p

* PARKED: OUT HELD AT VREF, N1 AND CZ ON THE REPLICA
ib3 vdd2 ib3 100n
xpark pout vref pout en en ib3 vdd2 0 ota
xpk pout en vref 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15

.control
set num_threads=1
op
let pd_na = -1e9*i(vdd)
let on_ua = -1e6*i(vdd3)
let clamp_mv = 1000*(v(xpark.nr) - v(xon.n1))
echo "pd_current_na = $&pd_na"
echo "on_current_ua = $&on_ua"
echo "clamp_error_mv = $&clamp_mv"
.endc
.end
