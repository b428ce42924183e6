mirror ratio: output current of each test mirror against four times its reference, output held at the reference's gate voltage

* NFET MIRROR, 100 NA FROM VDD INTO THE DIODE
xn refn outn 0 mirror_nfet
vdd vdd 0 {vdd}
irefn vdd irn 100n
vrefn irn refn 0
eoutn ion 0 refn 0 1
voutn ion outn 0

* PFET MIRROR, 1 UA FROM THE DIODE TO GROUND
xp refp outp vdd mirror_pfet
irefp irp 0 1u
vrefp refp irp 0
eoutp iop 0 refp 0 1
voutp outp iop 0

.control
op
let iref_n = i(vrefn)
let iout_n = i(voutn)
let iref_p = i(vrefp)
let iout_p = i(voutp)
let error_n = 100*(iout_n/(4*iref_n) - 1)
let error_p = 100*(iout_p/(4*iref_p) - 1)
let ref_n_na = 1e9*iref_n
let out_n_na = 1e9*iout_n
let ref_p_ua = 1e6*iref_p
let out_p_ua = 1e6*iout_p
echo "mirror_n_error_pct = $&error_n"
echo "mirror_p_error_pct = $&error_p"
echo "mirror_n_ref_na = $&ref_n_na"
echo "mirror_n_out_na = $&out_n_na"
echo "mirror_p_ref_ua = $&ref_p_ua"
echo "mirror_p_out_ua = $&out_p_ua"
.endc
.end
