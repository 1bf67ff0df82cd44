* Comparator offset trim search

* Supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
icmp vdd ib_cmp 50u

* Feed the holds through 100 kOhm onto 1 pF, at a typical held level
.param vcm=0.4 vdiff=0
vva va_src 0 {vcm + vdiff/2}
vvb vb_src 0 {vcm - vdiff/2}
rva va_src va 100k
rvb vb_src vb 100k
xca va vss cap_cmim w=25.8u l=25.8u
xcb vb vss cap_cmim w=25.8u l=25.8u

* Drive clock and swap through kit buffers, swap held at 0
vck ck_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xbck clk ck_src vdd vss sg13g2_buf_2
xbsw swap vss vdd vss sg13g2_buf_2

xcmp va vb swap clk dec ib_cmp vdd vss comparator
xbdec dec_load dec vdd vss sg13g2_buf_2

.options method=gear reltol=1e-4
.save v(dec) v(vdd)

.control
* Bisect va - vb over +-30 mV in 14 steps of three decisions each,
* lowering the upper bound on dec = 1
let lo = -0.03
let hi = 0.03
let k = 0
while k < 14
  let mid = (lo + hi)/2
  alterparam vdiff = $&mid
  reset
  tran 20p 30n
  let d = -10
  meas tran d find v(dec) at=29.8n
  let vs = -10
  meas tran vs find v(vdd) at=29.8n
  if d < -5
    echo "error: no decision at step $&k"
    quit 1
  end
  if vs < 0.5
    echo "error: no supply at step $&k"
    quit 1
  end
  if d > vs/2
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end

* Reject a bound that never moved, the offset then lies outside the search
if hi > 0.0299
  echo "error: offset above +30 mV"
  quit 1
end
if lo < -0.0299
  echo "error: offset below -30 mV"
  quit 1
end
let offset = 500*(lo + hi)
echo "offset_mv = $&offset"
.endc
.end
