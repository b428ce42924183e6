mismatch: two product frames and a start-up a sample; red then infrared at 1 uA with the reset between them

* Frame A from 20 us: start-up, red 1 uA for 10 us, 2 us sample, 2 us reset, infrared 1 uA, 2 us sample.
* Frame B from 68.1 us: the same with the red channel dark, for the crosstalk case.
* C from 116.2 us: a start-up held in reset for 32 us, which gives the settled reset level and start-up.
* Each frame starts from 20 us of power-down with RST high. The controller's parks last tsu from the
* enable and trp from each rise of RST; SEL changes tsel after RST rises, the latest that the SEL rule
* of the front-end notes allows. The photodiode is 10 pF with 1 GOhm on IN; vsense reads its current.
* OUT carries 2 pF of wiring and a 5 pF hold for each channel, closed from the fall of RST before its
* integration to the instant it samples, 2 us after the current stops. Each hold keeps its last reading
* between frames, and the red hold starts frame A from 0.3 V.
.param tsu=0.8u trp=0.7u tsel=0.6u
vdd vdd 0 {vdd}
vref vref 0 0.3
ib vdd ib 100n
ven en 0 pwl(0 0 20u 0 20.01u {vdd} 48.12u {vdd} 48.13u 0 68.10u 0 68.11u {vdd} 96.22u {vdd} 96.23u 0
+ 116.20u 0 116.21u {vdd})
vrst rst 0 pwl(0 {vdd} 22.00u {vdd} 22.01u 0 34.06u 0 34.07u {vdd} 36.06u {vdd} 36.07u 0 48.12u 0 48.13u {vdd}
+ 70.10u {vdd} 70.11u 0 82.16u 0 82.17u {vdd} 84.16u {vdd} 84.17u 0 96.22u 0 96.23u {vdd})
vpark park 0 pwl(0 0 20u 0 20.01u {vdd} {20.01u+tsu} {vdd} {20.02u+tsu} 0
+ 34.06u 0 34.07u {vdd} {34.07u+trp} {vdd} {34.08u+trp} 0
+ 68.10u 0 68.11u {vdd} {68.11u+tsu} {vdd} {68.12u+tsu} 0
+ 82.16u 0 82.17u {vdd} {82.17u+trp} {vdd} {82.18u+trp} 0
+ 116.20u 0 116.21u {vdd} {116.21u+tsu} {vdd} {116.22u+tsu} 0)
vsel sel 0 pwl(0 0 {34.07u+tsel} 0 {34.08u+tsel} {vdd} 50u {vdd} 50.01u 0
+ {82.17u+tsel} 0 {82.18u+tsel} {vdd} 100u {vdd} 100.01u 0)
xfe vdd 0 in out vref ib en rst sel park frontend
cpd in 0 10p
cwire out 0 2p
.model hold sw vt=0.9 vh=0.1 ron=1k roff=1e12
shred out hred cred 0 hold
shir out hir cir 0 hold
chred hred 0 5p
chir hir 0 5p
vcred cred 0 pwl(0 0 22.01u 0 22.02u {vdd} 34.06u {vdd} 34.07u 0 70.11u 0 70.12u {vdd} 82.16u {vdd} 82.17u 0)
vcir cir 0 pwl(0 0 36.07u 0 36.08u {vdd} 48.11u {vdd} 48.12u 0 84.17u 0 84.18u {vdd} 96.21u {vdd} 96.22u 0)
rpd in 0 1g
vsense in pd 0
iph pd 0 pwl(0 0 22.05u 0 22.06u 1u 32.05u 1u 32.06u 0 36.10u 0 36.11u 1u 46.10u 1u 46.11u 0
+ 84.20u 0 84.21u 1u 94.20u 1u 94.21u 0)

.control
set num_threads=1
tran 5n 148.5u 0 10n
wrdata mismatch.txt v(out) v(vref) v(en) v(rst) v(sel) v(xfe.parki) i(vsense)
.endc
.end
