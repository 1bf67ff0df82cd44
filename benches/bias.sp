* bias start-up and output currents

* Supply and reference ramp together from zero in 20 ns
vsup vdd 0 pwl(0 0 20n {vdd})
iref 0 ibias pwl(0 0 20n 50u)

xdut ibias ib_lna ib_tune ib_dac ib_det ib_cmp vdd 0 bias

* Block inputs, each an NMOS diode behind an ammeter
vlna ib_lna lna 0
xlna lna lna 0 0 sg13_lv_nmos w=2u l=1u ng=1
vtune ib_tune tune 0
xtune tune tune 0 0 sg13_lv_nmos w=2u l=1u ng=1
vdac ib_dac dac 0
xdac dac dac 0 0 sg13_lv_nmos w=2u l=1u ng=1
vdet ib_det det 0
xdet det det 0 0 sg13_lv_nmos w=2u l=1u ng=1
vcmp ib_cmp cmp 0
xcmp cmp cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1

.save v(vdd) v(ibias) i(vsup) i(vlna) i(vtune) i(vdac) i(vdet) i(vcmp)

.control
tran 20p 200n

* Read every output at the end of the run
let i_lna = i(vlna)[length(time) - 1] * 1e6
let i_tune = i(vtune)[length(time) - 1] * 1e6
let i_dac = i(vdac)[length(time) - 1] * 1e6
let i_det = i(vdet)[length(time) - 1] * 1e6
let i_cmp = i(vcmp)[length(time) - 1] * 1e6
let currents = vector(5)
let currents[0] = i_lna
let currents[1] = i_tune
let currents[2] = i_dac
let currents[3] = i_det
let currents[4] = i_cmp
let i_min = vecmin(currents)
let i_max = vecmax(currents)
let idd_ua = -i(vsup)[length(time) - 1] * 1e6

* Find the last time any output lies outside 50 uA +- 1 %
let outside = (abs(i(vlna) - 50u) gt 0.5u) + (abs(i(vtune) - 50u) gt 0.5u)
let outside = outside + (abs(i(vdac) - 50u) gt 0.5u) + (abs(i(vdet) - 50u) gt 0.5u)
let outside = outside + (abs(i(vcmp) - 50u) gt 0.5u)
let settle_ns = vecmax(time * (outside gt 0)) * 1e9

echo "i_lna = $&i_lna"
echo "i_tune = $&i_tune"
echo "i_dac = $&i_dac"
echo "i_det = $&i_det"
echo "i_cmp = $&i_cmp"
echo "i_min = $&i_min"
echo "i_max = $&i_max"
echo "idd_ua = $&idd_ua"
echo "settle_ns = $&settle_ns"
.endc

.end
