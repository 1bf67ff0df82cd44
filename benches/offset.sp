* Comparator offset by bisection, both swap states, after an opposite decision

* Supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
icmp vdd ib_cmp 50u

* Holds, switches and dummies as in the detector, charged through 500 ohm.
* B is the best hold and opens at 10 ns. A is the new hold: it carries the
* prior difference up to 15.6 ns, then the tested one, and opens on the
* rising edge at 20 ns, 5 ns before the strobe, as the tracking hold does.
.param vcm=0.3 prior=0 test=0 swapped=0 toggle=100n
vva va_src 0 pwl(0 {vcm + prior} 15.5n {vcm + prior} 15.6n {vcm + test})
vvb vb_src 0 {vcm}
rva va_src va_in 500
rvb vb_src vb_in 500
xsa va_in sample_a va vss sg13_lv_nmos w=6u l=0.15u ng=2
xsb vb_in sample_b vb vss sg13_lv_nmos w=6u l=0.15u ng=2
xda va sample_an va vss sg13_lv_nmos w=3u l=0.15u ng=1
xdb vb sample_bn vb vss sg13_lv_nmos w=3u l=0.15u ng=1
xpa sample_an sample_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna sample_an sample_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb sample_bn sample_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnb sample_bn sample_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xca va vss cap_cmim w=36.5u l=36.5u
xcb vb vss cap_cmim w=36.5u l=36.5u

* Logic through kit buffers with 100 ps edges. In the swapped case swap
* rises with the edge that opens A, as at the start of compare swapped.
* The toggle run sets toggle to 10 ns, so swap changes on every edge.
vsa sa_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vsb sb_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vsw sw_src 0 pulse(0 {swapped*vdd} 20n 100p 100p {toggle - 100p} {2*toggle})
vck ck_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xbsa sample_a sa_src vdd vss sg13g2_buf_2
xbsb sample_b sb_src vdd vss sg13g2_buf_2
xbsw swap sw_src vdd vss sg13g2_buf_2
xbck clk ck_src vdd vss sg13g2_buf_2

xcmp va vb swap clk dec ib_cmp vdd vss comparator
xbdec dec_load dec vdd vss sg13g2_buf_2

.options method=gear reltol=1e-4
.save v(dec) v(vdd) v(va) v(vb)

.control
source $ROOT/benches/offset_search.ngs

* Toggle swap on every rising edge from 20 ns with A held 5 mV above B,
* and take the change of the held difference per toggle over 8 toggles
alterparam swapped = 1
alterparam toggle = 10n
alterparam test = 0.005
alterparam prior = 0.005
reset
tran 20p 110n
let h1 = -10
meas tran h1 find v(va) at=29.9n
let b1 = -10
meas tran b1 find v(vb) at=29.9n
let h2 = -10
meas tran h2 find v(va) at=109.9n
let b2 = -10
meas tran b2 find v(vb) at=109.9n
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
let toggle_mv = 1000*((h2 - b2) - (h1 - b1))/8
let best_mv = 1000*(b2 - b1)/8
echo "toggle_mv = $&toggle_mv"
echo "toggle_best_mv = $&best_mv"
.endc
.end
