supply: VDD and VREF currents over two 1% frames, two two-channel frames and a dark two-channel frame

* Every frame is 1 ms from the rise of EN, with RST high and IN and OUT parked through the power-down.
* Frames 1 and 2 from 20 us and 1020 us: 10 us enabled, the 2 us start-up then 1 uA for 7.9 us.
* Frames 3 and 4 from 2020 us and 3020 us: the two-channel window of the mismatch bench's frame A,
* red and infrared 1 uA with a 5 pF hold for each channel. Frame 5 from 4020 us: the same with no
* photocurrent, so OUT is near VREF when EN falls.
* IBIAS comes from VDD, so the VDD figures count it. The photodiode is 10 pF with 1 GOhm on IN.
vdd vdd 0 {vdd}
vref vref 0 0.3
ib vdd ib 100n
ven en 0 pwl(0 0 20u 0 20.01u {vdd} 30.00u {vdd} 30.01u 0 1020u 0 1020.01u {vdd} 1030.00u {vdd} 1030.01u 0
+ 2020u 0 2020.01u {vdd} 2048.12u {vdd} 2048.13u 0 3020u 0 3020.01u {vdd} 3048.12u {vdd} 3048.13u 0
+ 4020u 0 4020.01u {vdd} 4048.12u {vdd} 4048.13u 0)
vrst rst 0 pwl(0 {vdd} 22.00u {vdd} 22.01u 0 30.00u 0 30.01u {vdd} 1022.00u {vdd} 1022.01u 0 1030.00u 0 1030.01u {vdd}
+ 2022.00u {vdd} 2022.01u 0 2034.06u 0 2034.07u {vdd} 2036.06u {vdd} 2036.07u 0 2048.12u 0 2048.13u {vdd}
+ 3022.00u {vdd} 3022.01u 0 3034.06u 0 3034.07u {vdd} 3036.06u {vdd} 3036.07u 0 3048.12u 0 3048.13u {vdd}
+ 4022.00u {vdd} 4022.01u 0 4034.06u 0 4034.07u {vdd} 4036.06u {vdd} 4036.07u 0 4048.12u 0 4048.13u {vdd})
* the controller's parks: 0.8 us from the enable, 0.7 us from each rise of RST
vpark park 0 pwl(0 0 20u 0 20.01u {vdd} 20.81u {vdd} 20.82u 0 1020u 0 1020.01u {vdd} 1020.81u {vdd} 1020.82u 0
+ 2020u 0 2020.01u {vdd} 2020.81u {vdd} 2020.82u 0 2034.06u 0 2034.07u {vdd} 2034.77u {vdd} 2034.78u 0
+ 3020u 0 3020.01u {vdd} 3020.81u {vdd} 3020.82u 0 3034.06u 0 3034.07u {vdd} 3034.77u {vdd} 3034.78u 0
+ 4020u 0 4020.01u {vdd} 4020.81u {vdd} 4020.82u 0 4034.06u 0 4034.07u {vdd} 4034.77u {vdd} 4034.78u 0)
vsel sel 0 pwl(0 0 2034.67u 0 2034.68u {vdd} 2050u {vdd} 2050.01u 0 3034.67u 0 3034.68u {vdd} 3050u {vdd} 3050.01u 0
+ 4034.67u 0 4034.68u {vdd} 4050u {vdd} 4050.01u 0)
xfe vdd 0 in out vref ib en rst sel park frontend
cpd in 0 10p
rpd in 0 1g
vsense in pd 0
iph pd 0 pwl(0 0 22.05u 0 22.06u 1u 29.95u 1u 29.96u 0 1022.05u 0 1022.06u 1u 1029.95u 1u 1029.96u 0
+ 2022.05u 0 2022.06u 1u 2032.05u 1u 2032.06u 0 2036.10u 0 2036.11u 1u 2046.10u 1u 2046.11u 0
+ 3022.05u 0 3022.06u 1u 3032.05u 1u 3032.06u 0 3036.10u 0 3036.11u 1u 3046.10u 1u 3046.11u 0)

* OUT LOAD: WIRING AND A HOLD FOR EACH CHANNEL
cwire out 0 2p
.model hold sw vt=0.9 vh=0.1 ron=1k roff=1e12
shred out hred cred 0 hold
shir out hir cir 0 hold
chred hred 0 5p
chir hir 0 5p
vcred cred 0 pwl(0 0 2022.01u 0 2022.02u {vdd} 2034.06u {vdd} 2034.07u 0 3022.01u 0 3022.02u {vdd} 3034.06u {vdd} 3034.07u 0
+ 4022.01u 0 4022.02u {vdd} 4034.06u {vdd} 4034.07u 0)
vcir cir 0 pwl(0 0 2036.07u 0 2036.08u {vdd} 2048.11u {vdd} 2048.12u 0 3036.07u 0 3036.08u {vdd} 3048.11u {vdd} 3048.12u 0
+ 4036.07u 0 4036.08u {vdd} 4048.11u {vdd} 4048.12u 0)

* Steps of up to 1 us. The currents change slowly through the power-downs, and in the enabled windows the
* truncation error and the sources' edges keep the steps far shorter.
.control
set num_threads=1
tran 5n 5020u 0 1u
wrdata supply.txt v(en) i(vdd) i(vref) i(vsense)
.endc
.end
