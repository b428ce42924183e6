linearity: seven currents from 10 nA to 1 uA, each in its own product frame on red and then infrared

* Frame k starts at sk with EN rising after 5 us of power-down with RST high, and runs the mismatch
* bench's frame A: the 2 us start-up, the current on red for 10 us, the 2 us sample, the 2 us reset with
* SEL changing 0.6 us after RST rises, the same current on infrared for 10 us and the sample.
* The controller's parks last 0.8 us from the enable and 0.7 us from each rise of RST.
* OUT carries 2 pF of wiring and a 5 pF hold for each channel, closed from the fall of RST before its
* integration to the instant it samples, 2 us after the current stops. The holds keep their last reading
* between frames. The photodiode is 10 pF with 1 GOhm on IN, and vsense reads its current.
.param s1=2u s2=35.12u s3=68.24u s4=101.36u s5=134.48u s6=167.6u s7=200.72u
.param i1=10n i2=30n i3=100n i4=200n i5=400n i6=700n i7=1u
vdd vdd 0 {vdd}
vref vref 0 0.3
ib vdd ib 100n
ven en 0 pwl(0 0 {s1} 0 {s1+0.01u} {vdd} {s1+28.12u} {vdd} {s1+28.13u} 0
+ {s2} 0 {s2+0.01u} {vdd} {s2+28.12u} {vdd} {s2+28.13u} 0
+ {s3} 0 {s3+0.01u} {vdd} {s3+28.12u} {vdd} {s3+28.13u} 0
+ {s4} 0 {s4+0.01u} {vdd} {s4+28.12u} {vdd} {s4+28.13u} 0
+ {s5} 0 {s5+0.01u} {vdd} {s5+28.12u} {vdd} {s5+28.13u} 0
+ {s6} 0 {s6+0.01u} {vdd} {s6+28.12u} {vdd} {s6+28.13u} 0
+ {s7} 0 {s7+0.01u} {vdd} {s7+28.12u} {vdd} {s7+28.13u} 0)
vrst rst 0 pwl(0 {vdd}
+ {s1+2.00u} {vdd} {s1+2.01u} 0 {s1+14.06u} 0 {s1+14.07u} {vdd} {s1+16.06u} {vdd} {s1+16.07u} 0 {s1+28.12u} 0 {s1+28.13u} {vdd}
+ {s2+2.00u} {vdd} {s2+2.01u} 0 {s2+14.06u} 0 {s2+14.07u} {vdd} {s2+16.06u} {vdd} {s2+16.07u} 0 {s2+28.12u} 0 {s2+28.13u} {vdd}
+ {s3+2.00u} {vdd} {s3+2.01u} 0 {s3+14.06u} 0 {s3+14.07u} {vdd} {s3+16.06u} {vdd} {s3+16.07u} 0 {s3+28.12u} 0 {s3+28.13u} {vdd}
+ {s4+2.00u} {vdd} {s4+2.01u} 0 {s4+14.06u} 0 {s4+14.07u} {vdd} {s4+16.06u} {vdd} {s4+16.07u} 0 {s4+28.12u} 0 {s4+28.13u} {vdd}
+ {s5+2.00u} {vdd} {s5+2.01u} 0 {s5+14.06u} 0 {s5+14.07u} {vdd} {s5+16.06u} {vdd} {s5+16.07u} 0 {s5+28.12u} 0 {s5+28.13u} {vdd}
+ {s6+2.00u} {vdd} {s6+2.01u} 0 {s6+14.06u} 0 {s6+14.07u} {vdd} {s6+16.06u} {vdd} {s6+16.07u} 0 {s6+28.12u} 0 {s6+28.13u} {vdd}
+ {s7+2.00u} {vdd} {s7+2.01u} 0 {s7+14.06u} 0 {s7+14.07u} {vdd} {s7+16.06u} {vdd} {s7+16.07u} 0 {s7+28.12u} 0 {s7+28.13u} {vdd})
vpark park 0 pwl(0 0
+ {s1} 0 {s1+0.01u} {vdd} {s1+0.81u} {vdd} {s1+0.82u} 0 {s1+14.06u} 0 {s1+14.07u} {vdd} {s1+14.77u} {vdd} {s1+14.78u} 0
+ {s2} 0 {s2+0.01u} {vdd} {s2+0.81u} {vdd} {s2+0.82u} 0 {s2+14.06u} 0 {s2+14.07u} {vdd} {s2+14.77u} {vdd} {s2+14.78u} 0
+ {s3} 0 {s3+0.01u} {vdd} {s3+0.81u} {vdd} {s3+0.82u} 0 {s3+14.06u} 0 {s3+14.07u} {vdd} {s3+14.77u} {vdd} {s3+14.78u} 0
+ {s4} 0 {s4+0.01u} {vdd} {s4+0.81u} {vdd} {s4+0.82u} 0 {s4+14.06u} 0 {s4+14.07u} {vdd} {s4+14.77u} {vdd} {s4+14.78u} 0
+ {s5} 0 {s5+0.01u} {vdd} {s5+0.81u} {vdd} {s5+0.82u} 0 {s5+14.06u} 0 {s5+14.07u} {vdd} {s5+14.77u} {vdd} {s5+14.78u} 0
+ {s6} 0 {s6+0.01u} {vdd} {s6+0.81u} {vdd} {s6+0.82u} 0 {s6+14.06u} 0 {s6+14.07u} {vdd} {s6+14.77u} {vdd} {s6+14.78u} 0
+ {s7} 0 {s7+0.01u} {vdd} {s7+0.81u} {vdd} {s7+0.82u} 0 {s7+14.06u} 0 {s7+14.07u} {vdd} {s7+14.77u} {vdd} {s7+14.78u} 0)
vsel sel 0 pwl(0 0
+ {s1+14.67u} 0 {s1+14.68u} {vdd} {s1+30u} {vdd} {s1+30.01u} 0 {s2+14.67u} 0 {s2+14.68u} {vdd} {s2+30u} {vdd} {s2+30.01u} 0
+ {s3+14.67u} 0 {s3+14.68u} {vdd} {s3+30u} {vdd} {s3+30.01u} 0 {s4+14.67u} 0 {s4+14.68u} {vdd} {s4+30u} {vdd} {s4+30.01u} 0
+ {s5+14.67u} 0 {s5+14.68u} {vdd} {s5+30u} {vdd} {s5+30.01u} 0 {s6+14.67u} 0 {s6+14.68u} {vdd} {s6+30u} {vdd} {s6+30.01u} 0
+ {s7+14.67u} 0 {s7+14.68u} {vdd} {s7+30u} {vdd} {s7+30.01u} 0)
xfe vdd 0 in out vref ib en rst sel park frontend
cpd in 0 10p
rpd in 0 1g
vsense in pd 0
iph pd 0 pwl(0 0
+ {s1+2.05u} 0 {s1+2.06u} {i1} {s1+12.05u} {i1} {s1+12.06u} 0 {s1+16.10u} 0 {s1+16.11u} {i1} {s1+26.10u} {i1} {s1+26.11u} 0
+ {s2+2.05u} 0 {s2+2.06u} {i2} {s2+12.05u} {i2} {s2+12.06u} 0 {s2+16.10u} 0 {s2+16.11u} {i2} {s2+26.10u} {i2} {s2+26.11u} 0
+ {s3+2.05u} 0 {s3+2.06u} {i3} {s3+12.05u} {i3} {s3+12.06u} 0 {s3+16.10u} 0 {s3+16.11u} {i3} {s3+26.10u} {i3} {s3+26.11u} 0
+ {s4+2.05u} 0 {s4+2.06u} {i4} {s4+12.05u} {i4} {s4+12.06u} 0 {s4+16.10u} 0 {s4+16.11u} {i4} {s4+26.10u} {i4} {s4+26.11u} 0
+ {s5+2.05u} 0 {s5+2.06u} {i5} {s5+12.05u} {i5} {s5+12.06u} 0 {s5+16.10u} 0 {s5+16.11u} {i5} {s5+26.10u} {i5} {s5+26.11u} 0
+ {s6+2.05u} 0 {s6+2.06u} {i6} {s6+12.05u} {i6} {s6+12.06u} 0 {s6+16.10u} 0 {s6+16.11u} {i6} {s6+26.10u} {i6} {s6+26.11u} 0
+ {s7+2.05u} 0 {s7+2.06u} {i7} {s7+12.05u} {i7} {s7+12.06u} 0 {s7+16.10u} 0 {s7+16.11u} {i7} {s7+26.10u} {i7} {s7+26.11u} 0)

* OUT LOAD: WIRING AND A HOLD FOR EACH CHANNEL
cwire out 0 2p
.model hold sw vt=0.9 vh=0.1 ron=1k roff=1e12
shred out hred cred 0 hold
shir out hir cir 0 hold
chred hred 0 5p
chir hir 0 5p
vcred cred 0 pwl(0 0
+ {s1+2.01u} 0 {s1+2.02u} {vdd} {s1+14.06u} {vdd} {s1+14.07u} 0 {s2+2.01u} 0 {s2+2.02u} {vdd} {s2+14.06u} {vdd} {s2+14.07u} 0
+ {s3+2.01u} 0 {s3+2.02u} {vdd} {s3+14.06u} {vdd} {s3+14.07u} 0 {s4+2.01u} 0 {s4+2.02u} {vdd} {s4+14.06u} {vdd} {s4+14.07u} 0
+ {s5+2.01u} 0 {s5+2.02u} {vdd} {s5+14.06u} {vdd} {s5+14.07u} 0 {s6+2.01u} 0 {s6+2.02u} {vdd} {s6+14.06u} {vdd} {s6+14.07u} 0
+ {s7+2.01u} 0 {s7+2.02u} {vdd} {s7+14.06u} {vdd} {s7+14.07u} 0)
vcir cir 0 pwl(0 0
+ {s1+16.07u} 0 {s1+16.08u} {vdd} {s1+28.11u} {vdd} {s1+28.12u} 0 {s2+16.07u} 0 {s2+16.08u} {vdd} {s2+28.11u} {vdd} {s2+28.12u} 0
+ {s3+16.07u} 0 {s3+16.08u} {vdd} {s3+28.11u} {vdd} {s3+28.12u} 0 {s4+16.07u} 0 {s4+16.08u} {vdd} {s4+28.11u} {vdd} {s4+28.12u} 0
+ {s5+16.07u} 0 {s5+16.08u} {vdd} {s5+28.11u} {vdd} {s5+28.12u} 0 {s6+16.07u} 0 {s6+16.08u} {vdd} {s6+28.11u} {vdd} {s6+28.12u} 0
+ {s7+16.07u} 0 {s7+16.08u} {vdd} {s7+28.11u} {vdd} {s7+28.12u} 0)

.control
set num_threads=1
tran 5n 229.12u 0 50n
wrdata linearity.txt v(out) v(vref) v(en) v(rst) v(sel) i(vsense)
.endc
.end
