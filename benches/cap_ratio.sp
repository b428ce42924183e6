capacitor ratio: top-plate to bottom-plate capacitance of each net of the test arrays at 100 kHz

* SMALL ARRAY, BOTTOM PLATE DRIVEN, TOP PLATES AT GROUND
xs sa sb sbot 0 cap_array
vsa sa 0 0
vsb sb 0 0
vsbot sbot 0 dc 0 ac 1

* FRONT-END BANKS
xb red ir out 0 cap_bank
vred red 0 0
vir ir 0 0
vout out 0 dc 0 ac 1

.control
ac lin 1 100k 100k
let omega = 2*pi*100e3
let ca = mag(i(vsa))/omega
let cb = mag(i(vsb))/omega
let cred = mag(i(vred))/omega
let cir = mag(i(vir))/omega
let array_error = 100*(ca/cb - 1)
let bank_error = 100*(cred/cir - 1)
let array_a = 1e12*ca
let array_b = 1e12*cb
let bank_red = 1e12*cred
let bank_ir = 1e12*cir
echo "cap_array_error_pct = $&array_error"
echo "cap_bank_error_pct = $&bank_error"
echo "cap_array_a_pf = $&array_a"
echo "cap_array_b_pf = $&array_b"
echo "cap_bank_red_pf = $&bank_red"
echo "cap_bank_ir_pf = $&bank_ir"
.endc
.end
