* bias start-up and output currents

* Supply and reference ramp together from zero in 20 ns
vsup vdd 0 pwl(0 0 20n {vdd})
iref 0 ibias pwl(0 0 20n 50u)

xdut ibias ib_lna ib_tune ib_dac ib_det ib_cmp vdd 0 bias

* Block inputs behind ammeters, each a copy of the block's own input network
vlna ib_lna lna 0
xlna lna lna 0 0 sg13_lv_nmos w=6.1u l=0.13u ng=1
xclna lna 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
vtune ib_tune tune 0
xtune tune tune tune_rep 0 sg13_lv_nmos w=10u l=0.13u ng=2
xrtune tune_rep 0 0 rppd w=0.5e-6 l=5.6e-6 m=1 b=0
xctune tune 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
vdac ib_dac dac 0
xdac dac dac 0 0 sg13_lv_nmos w=20u l=2u ng=5
vdet ib_det det 0
xdet det det 0 0 sg13_lv_nmos w=10u l=1u ng=2
vcmp ib_cmp cmp 0
xcmp cmp cmp 0 0 sg13_lv_nmos w=10u l=1u ng=2

.save v(vdd) v(ibias) i(vsup) i(vlna) i(vtune) i(vdac) i(vdet) i(vcmp)

.control
tran 20p 200n

* Read every output and the supply at the end of the run
let last = length(time) - 1
let i_lna_ua = i(vlna)[last] * 1e6
let i_tune_ua = i(vtune)[last] * 1e6
let i_dac_ua = i(vdac)[last] * 1e6
let i_det_ua = i(vdet)[last] * 1e6
let i_cmp_ua = i(vcmp)[last] * 1e6
let idd_ua = -i(vsup)[last] * 1e6

* Compare each output with the 50 uA reference
let err_lna_pct = 2 * (i_lna_ua - 50)
let err_tune_pct = 2 * (i_tune_ua - 50)
let err_dac_pct = 2 * (i_dac_ua - 50)
let err_det_pct = 2 * (i_det_ua - 50)
let err_cmp_pct = 2 * (i_cmp_ua - 50)
let errors = vector(5)
let errors[0] = abs(err_lna_pct)
let errors[1] = abs(err_tune_pct)
let errors[2] = abs(err_dac_pct)
let errors[3] = abs(err_det_pct)
let errors[4] = abs(err_cmp_pct)
let error_pct = vecmax(errors)

* Find the last time any output lies outside 50 uA +- 1 %
let outside = (abs(i(vlna) - 50u) gt 0.5u) + (abs(i(vtune) - 50u) gt 0.5u)
let outside = outside + (abs(i(vdac) - 50u) gt 0.5u) + (abs(i(vdet) - 50u) gt 0.5u)
let outside = outside + (abs(i(vcmp) - 50u) gt 0.5u)
let settle_ns = vecmax(time * (outside gt 0)) * 1e9

echo "i_lna_ua = $&i_lna_ua"
echo "i_tune_ua = $&i_tune_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "i_det_ua = $&i_det_ua"
echo "i_cmp_ua = $&i_cmp_ua"
echo "err_lna_pct = $&err_lna_pct"
echo "err_tune_pct = $&err_tune_pct"
echo "err_dac_pct = $&err_dac_pct"
echo "err_det_pct = $&err_det_pct"
echo "err_cmp_pct = $&err_cmp_pct"
echo "error_pct = $&error_pct"
echo "idd_ua = $&idd_ua"
echo "settle_ns = $&settle_ns"
.endc

.end
