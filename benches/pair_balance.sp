pair balance: drain currents of the two sides of each test pair at equal bias

* NFET PAIR
xn dan dbn gn gn 0 pair_nfet
vdd vdd 0 {vdd}
vgn gn 0 0.7
vdan dan 0 {vdd/2}
vdbn dbn 0 {vdd/2}

* PFET PAIR, N-WELL ON THE COMMON SOURCE
xp dap dbp gp gp vdd pair_pfet
vgp gp 0 {vdd-0.6}
vdap dap 0 {vdd/2}
vdbp dbp 0 {vdd/2}

.control
op
let ian = -i(vdan)
let ibn = -i(vdbn)
let iap = i(vdap)
let ibp = i(vdbp)
let imbalance_n = 100*(ian/ibn - 1)
let imbalance_p = 100*(iap/ibp - 1)
let id_n = 1e6*ian
let id_p = 1e6*iap
echo "pair_n_imbalance_pct = $&imbalance_n"
echo "pair_p_imbalance_pct = $&imbalance_p"
echo "pair_n_id_ua = $&id_n"
echo "pair_p_id_ua = $&id_p"
.endc
.end
