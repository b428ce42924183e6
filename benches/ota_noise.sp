ota noise: input-referred noise in unity gain at the reset level

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpark park 0 0
vin inp 0 dc 0.3 ac 1
ib vdd ib 100n
xo out inp out en park ib vdd 0 ota
cl out 0 25p

.control
set num_threads=1
* ngspice 45 has no noise analysis with KLU, so this run goes back to the default solver
option sparse
noise v(out) vin dec 20 1k 1meg
setplot noise1
* 20 points a decade from 1 kHz, so points 0 and 40 are 1 kHz and 100 kHz
let f_1k = frequency[0]
let f_100k = frequency[40]
echo "noise_f1_hz = $&f_1k"
echo "noise_f2_hz = $&f_100k"
let nv_1k = 1e9*inoise_spectrum[0]
let nv_100k = 1e9*inoise_spectrum[40]
echo "noise_1k_nv = $&nv_1k"
echo "noise_100k_nv = $&nv_100k"
setplot noise2
let rms_uv = 1e6*inoise_total
echo "noise_in_uv = $&rms_uv"
.endc
.end
