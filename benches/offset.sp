* Comparator whole error by bisection at two held levels

* Test levels: the lowest and highest held level of the held bench over
* 30 mismatch samples at ss_cold and ss_hot (0.256 and 0.407 V)
.param vlow=0.256
.param vhigh=0.408
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam vnominal={vdd}

* Supply and bias. The comparator draws its supply through vcmp.
vsup vdd 0 {vdd}
vgnd vss 0 0
vcmp vdd vdd_cmp 0
icmp vdd ib_cmp 50u

* Holds, switches and dummies as in the detector, charged through 500 ohm.
* B is the best hold and opens at 1 ns. A carries the prior difference up
* to 5.6 ns, just after the prior strobe, then the tested one, and opens on
* the rising edge at 10 ns, 5 ns before the strobe, as the tracking hold
* does. The search sets both levels and swap with alter.
vva va_src 0 pwl(0 {vlow} 5.5n {vlow} 5.6n {vlow})
vvb vb_src 0 {vlow}
rva va_src va_in 500
rvb vb_src vb_in 500
xsa va_in sample_a va vss sg13_lv_nmos w=16u l=0.15u ng=2
xsb vb_in sample_b vb vss sg13_lv_nmos w=16u l=0.15u ng=2
xda va sample_an va vss sg13_lv_nmos w=8u l=0.15u ng=1
xdb vb sample_bn vb vss sg13_lv_nmos w=8u l=0.15u ng=1
xpa sample_an sample_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna sample_an sample_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb sample_bn sample_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnb sample_bn sample_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xca va vss cap_cmim w=36.5u l=36.5u
xcb vb vss cap_cmim w=36.5u l=36.5u

* Logic through kit buffers with 100 ps edges. swap holds its state
* through the prior and the tested decision, since the calibration never
* changes it on the edge where a hold opens. The toggle run changes swap
* on every rising edge from 20 ns.
vsa sa_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vsb sb_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsw sw_src 0 pulse(0 0 0 100p 100p 1u 2u)
vck ck_src 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
xbsa sample_a sa_src vdd vss sg13g2_buf_2
xbsb sample_b sb_src vdd vss sg13g2_buf_2
xbsw swap sw_src vdd vss sg13g2_buf_2
xbck clk ck_src vdd vss sg13g2_buf_2

xcmp va vb swap clk dec ib_cmp vdd_cmp vss comparator
xbdec dec_load dec vdd vss sg13g2_buf_2

.options method=gear reltol=1e-3
.save v(dec) v(vdd) v(va) v(vb) i(vcmp)

.control
source $ROOT/benches/offset_search.ngs

* Toggle swap on every rising edge from 20 ns with A held 5 mV above B at
* the low level, and take the change of the held difference per toggle
* over 8 toggles. Each decision must follow the swap.
let vcm = level[0]
let va_test = vcm + 0.005
alter vvb = $&vcm
alter @vva[pwl] = [ 0 $&va_test 5.5n $&va_test 5.6n $&va_test ]
alter @vsw[pulse] = [ 0 $&vs_nominal 20n 100p 100p 9.9n 20n ]
tran 100p 100n
let h1 = -10
meas tran h1 find v(va) at=19.9n
let b1 = -10
meas tran b1 find v(vb) at=19.9n
let h2 = -10
meas tran h2 find v(va) at=99.9n
let b2 = -10
meas tran b2 find v(vb) at=99.9n
let d1 = -10
meas tran d1 find v(dec) at=29.8n
let d2 = -10
meas tran d2 find v(dec) at=39.8n
let vs = -10
meas tran vs find v(vdd) at=39.8n
let supply = -10
meas tran supply avg i(vcmp) from=80n to=90n
if h1 < -5
  echo "error: hold A not read in the toggle run"
  quit 1
end
if b1 < -5
  echo "error: hold B not read in the toggle run"
  quit 1
end
if h2 < -5
  echo "error: hold A not read after the toggles"
  quit 1
end
if b2 < -5
  echo "error: hold B not read after the toggles"
  quit 1
end
if d1 < -5
  echo "error: no decision in the toggle run"
  quit 1
end
if d2 < -5
  echo "error: no decision in the toggle run"
  quit 1
end
if vs < 0.5
  echo "error: no supply in the toggle run"
  quit 1
end
if supply < -5
  echo "error: comparator supply current not read"
  quit 1
end
if abs(d1 - d2) < vs/2
  echo "error: the decisions did not follow the swap with 5 mV on the holds"
  quit 1
end
let toggle_mv = 1000*((h2 - b2) - (h1 - b1))/8
let best_mv = 1000*(b2 - b1)/8
let supply_ua = 1e6*supply + 50
echo "toggle_mv = $&toggle_mv"
echo "toggle_best_mv = $&best_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
