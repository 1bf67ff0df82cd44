* tune_dac code table and settling

* Supply and bias
vsup vdd 0 {vdd}
iref 0 ibias 50u
xbias ibias ib_lna ib_tune ib_dac ib_det ib_cmp vdd 0 bias
xlna ib_lna ib_lna 0 0 sg13_lv_nmos w=2u l=1u ng=1
xtune ib_tune ib_tune 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdet ib_det ib_det 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* Code bits and fast through kit buffers.
* The dc values set one code for the table, and the pulses count 0 to 15
* at 40 ns a code from t0, then return to code 0.
.param c0=0 c1=0 c2=0 c3=0 t0=20n
vb0 b0_src 0 dc {vdd*c0} pulse(0 {vdd} {t0+40n} 100p 100p {40n-100p} 80n)
vb1 b1_src 0 dc {vdd*c1} pulse(0 {vdd} {t0+80n} 100p 100p {80n-100p} 160n)
vb2 b2_src 0 dc {vdd*c2} pulse(0 {vdd} {t0+160n} 100p 100p {160n-100p} 320n)
vb3 b3_src 0 dc {vdd*c3} pulse(0 {vdd} {t0+320n} 100p 100p {320n-100p} 640n)
vfast fast_src 0 pulse(0 {vdd} {t0} 100p 100p {10n-100p} 40n)
xbuf0 b0 b0_src vdd 0 sg13g2_buf_2
xbuf1 b1 b1_src vdd 0 sg13g2_buf_2
xbuf2 b2 b2_src vdd 0 sg13g2_buf_2
xbuf3 b3 b3_src vdd 0 sg13g2_buf_2
xbuff fast fast_src vdd 0 sg13g2_buf_2

xdut b0 b1 b2 b3 vtune_p vtune_n ib_dac vdd 0 tune_dac

* Tuning transconductor inputs
xrp vtune_p gate_p 0 rppd w=0.5u l=77.6u b=0
xsp vtune_p fast gate_p 0 sg13_lv_nmos w=2u l=0.13u ng=1
xcp gate_p 0 cap_cmim w=18.26u l=18.26u
xmp vdd gate_p 0 0 sg13_lv_nmos w=27u l=0.13u ng=9
xrn vtune_n gate_n 0 rppd w=0.5u l=77.6u b=0
xsn vtune_n fast gate_n 0 sg13_lv_nmos w=2u l=0.13u ng=1
xcn gate_n 0 cap_cmim w=18.26u l=18.26u
xmn vdd gate_n 0 0 sg13_lv_nmos w=27u l=0.13u ng=9

* Read the load current with a replica diode held at the output voltage
ereadp read_p 0 vtune_p 0 1
vreadp read_p read_p_diode 0
xreadp read_p_diode read_p_diode 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
ereadn read_n 0 vtune_n 0 1
vreadn read_n read_n_diode 0
xreadn read_n_diode read_n_diode 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* Known RC steps (5 ns and 3 ns) that check the settling measurement
bref_a ref_a_src 0 v = v(b0)
rref_a ref_a_src ref_a 10k
cref_a ref_a 0 0.5p
bref_b ref_b_src 0 v = v(b1)
rref_b ref_b_src ref_b 6k
cref_b ref_b 0 0.5p

.save v(gate_p) v(gate_n) v(ref_a) v(ref_b) v(vtune_p) v(vtune_n) v(fast) i(vreadp) i(vreadn)

.control
let i_code = vector(16)
let final_gate_p = vector(16)
let final_gate_n = vector(16)
let final_ref_a = vector(16)
let final_ref_b = vector(16)

* Take every code at its operating point
let k = 0
while k < 16
  let bit0 = k - 2 * floor(k / 2)
  let bit1 = floor(k / 2) - 2 * floor(k / 4)
  let bit2 = floor(k / 4) - 2 * floor(k / 8)
  let bit3 = floor(k / 8)
  alterparam c0 = $&bit0
  alterparam c1 = $&bit1
  alterparam c2 = $&bit2
  alterparam c3 = $&bit3
  reset
  op
  let i_code[k] = (i(vreadp) - i(vreadn)) * 1e6
  let final_gate_p[k] = v(gate_p)
  let final_gate_n[k] = v(gate_n)
  let final_ref_a[k] = v(ref_a)
  let final_ref_b[k] = v(ref_b)
  let value = i_code[k]
  echo "i_code$&k = $&value"
  let k = k + 1
end

* Check that the signed current falls at every step, and find the least step of one sign
let monotonic = 1
let dnl_min_ua = 1e3
let k = 0
while k < 15
  let step = i_code[k] - i_code[k + 1]
  if step le 0
    let monotonic = 0
  end
  if k ne 7
    if step lt dnl_min_ua
      let dnl_min_ua = step
    end
  end
  let k = k + 1
end
echo "dnl_min_ua = $&dnl_min_ua"
echo "monotonic = $&monotonic"

* Step through the codes as the search does
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 0
reset
tran 50p 700n

* Settling to 1 % of each step, first on the known RC steps, then on the gate nodes.
* A window that never settles reads as its full 40 ns.
let check_worst = 0
foreach node ref_b ref_a
  let target = final_$node
  let s = 1
  while s < 17
    let before = s - 1
    let after = s - 16 * floor(s / 16)
    let t_step = 20e-9 + 40e-9 * s
    let window = (time ge t_step) * (time lt t_step + 40e-9)
    let step = abs(target[after] - target[before])
    if step gt 1e-3
      let off_band = abs(v($node) - target[after]) gt 0.01 * step
      let settle = vecmax(time * off_band * window) - t_step
      if settle gt check_worst
        let check_worst = settle
      end
    end
    let s = s + 1
  end
end
let settle_check_ns = check_worst * 1e9
echo "settle_check_ns = $&settle_check_ns"

let worst = 0
let worst_code = 0
foreach node gate_p gate_n
  let target = final_$node
  let s = 1
  while s < 17
    let before = s - 1
    let after = s - 16 * floor(s / 16)
    let t_step = 20e-9 + 40e-9 * s
    let window = (time ge t_step) * (time lt t_step + 40e-9)
    let step = abs(target[after] - target[before])
    if step gt 1e-3
      let off_band = abs(v($node) - target[after]) gt 0.01 * step
      let settle = vecmax(time * off_band * window) - t_step
      if settle gt worst
        let worst = settle
        let worst_code = after
      end
    end
    let s = s + 1
  end
end

* Report the gate nodes only if the 5 ns RC reads 23.0 ns
if abs(settle_check_ns - 23.03) lt 0.5
  let settle_ns = worst * 1e9
  echo "settle_ns = $&settle_ns"
  echo "settle_worst_code = $&worst_code"
else
  echo "settling measurement failed its RC check"
end
.endc

.end
