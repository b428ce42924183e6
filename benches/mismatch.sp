mismatch: two product frames and a start-up a sample; red then infrared at 1 uA with the reset between them

* Frame A from s1: start-up, red 1 uA for 10 us, 2 us sample, 2 us reset, infrared 1 uA, 2 us sample.
* Frame B from s2: the same with the red channel dark, for the crosstalk case.
* C from s3: a start-up held in reset for 5 us. Its settled level is the operating point of that state,
* which the control block solves after the transient and writes to mismatch_level.txt.
* The run starts from the operating point of the power-down, and frame B and the start-up C each follow
* tdown of power-down with RST high, well past the 1 us in which the kick's plate recovers. The parks last
* tsu from the enable and trp from each rise of RST; SEL changes tsel after RST rises, the latest that the
* SEL rule of the front-end notes allows. The photodiode is 10 pF with 1 GOhm on IN; vsense reads its current.
* OUT carries 2 pF of wiring and a 5 pF hold for each channel, closed from the fall of RST before its
* integration to the instant it samples, 2 us after the current stops. Each hold keeps its last reading
* between frames, and the red hold starts frame A from 0.3 V.
.param tsu=0.8u trp=0.7u tsel=0.6u
.param s1=2u tdown=5u s2={s1+28.12u+tdown} s3={s2+28.12u+tdown}
vdd vdd 0 {vdd}
vref vref 0 0.3
ib vdd ib 100n
ven en 0 pwl(0 0 {s1} 0 {s1+0.01u} {vdd} {s1+28.12u} {vdd} {s1+28.13u} 0
+ {s2} 0 {s2+0.01u} {vdd} {s2+28.12u} {vdd} {s2+28.13u} 0 {s3} 0 {s3+0.01u} {vdd})
vrst rst 0 pwl(0 {vdd}
+ {s1+2.00u} {vdd} {s1+2.01u} 0 {s1+14.06u} 0 {s1+14.07u} {vdd} {s1+16.06u} {vdd} {s1+16.07u} 0 {s1+28.12u} 0 {s1+28.13u} {vdd}
+ {s2+2.00u} {vdd} {s2+2.01u} 0 {s2+14.06u} 0 {s2+14.07u} {vdd} {s2+16.06u} {vdd} {s2+16.07u} 0 {s2+28.12u} 0 {s2+28.13u} {vdd})
vpark park 0 pwl(0 0
+ {s1} 0 {s1+0.01u} {vdd} {s1+0.01u+tsu} {vdd} {s1+0.02u+tsu} 0
+ {s1+14.06u} 0 {s1+14.07u} {vdd} {s1+14.07u+trp} {vdd} {s1+14.08u+trp} 0
+ {s2} 0 {s2+0.01u} {vdd} {s2+0.01u+tsu} {vdd} {s2+0.02u+tsu} 0
+ {s2+14.06u} 0 {s2+14.07u} {vdd} {s2+14.07u+trp} {vdd} {s2+14.08u+trp} 0
+ {s3} 0 {s3+0.01u} {vdd} {s3+0.01u+tsu} {vdd} {s3+0.02u+tsu} 0)
vsel sel 0 pwl(0 0 {s1+14.07u+tsel} 0 {s1+14.08u+tsel} {vdd} {s1+28.5u} {vdd} {s1+28.51u} 0
+ {s2+14.07u+tsel} 0 {s2+14.08u+tsel} {vdd} {s2+28.5u} {vdd} {s2+28.51u} 0)
xfe vdd 0 in out vref ib en rst sel park frontend
cpd in 0 10p
cwire out 0 2p
.model hold sw vt=0.9 vh=0.1 ron=1k roff=1e12
shred out hred cred 0 hold
shir out hir cir 0 hold
chred hred 0 5p
chir hir 0 5p
vcred cred 0 pwl(0 0 {s1+2.01u} 0 {s1+2.02u} {vdd} {s1+14.06u} {vdd} {s1+14.07u} 0
+ {s2+2.01u} 0 {s2+2.02u} {vdd} {s2+14.06u} {vdd} {s2+14.07u} 0)
vcir cir 0 pwl(0 0 {s1+16.07u} 0 {s1+16.08u} {vdd} {s1+28.11u} {vdd} {s1+28.12u} 0
+ {s2+16.07u} 0 {s2+16.08u} {vdd} {s2+28.11u} {vdd} {s2+28.12u} 0)
rpd in 0 1g
vsense in pd 0
iph pd 0 pwl(0 0 {s1+2.05u} 0 {s1+2.06u} 1u {s1+12.05u} 1u {s1+12.06u} 0
+ {s1+16.10u} 0 {s1+16.11u} 1u {s1+26.10u} 1u {s1+26.11u} 0
+ {s2+16.10u} 0 {s2+16.11u} 1u {s2+26.10u} 1u {s2+26.11u} 0)

.control
set num_threads=1
* to 5 us after s3
tran 5n 73.24u 0 50n
wrdata mismatch.txt v(out) v(vref) v(en) v(rst) v(sel) v(xfe.parki) i(vsense)

* SETTLED RESET LEVEL
* The operating point takes EN from the dc value given here and every other source at time zero, which is
* RST high with no park, no photocurrent and both holds open.
let supply = vecmax(v(vdd))
set supply = $&supply
alter ven dc=$supply
op
wrdata mismatch_level.txt v(out)
.endc
.end
