* tune_dac code table and vtune error at the sample instant

* Supply and bias
vsup vdd 0 {vdd}
iref 0 ibias 50u
xbias ibias ib_lna ib_tune ib_dac ib_det ib_cmp vdd 0 bias
xlna ib_lna ib_lna 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdet ib_det ib_det 0 0 sg13_lv_nmos w=2u l=1u ng=1
xcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* Code bits and fast through kit buffers.
* The dc values set one code for the table, and the pulses count 0 to 15
* at 40 ns a code from t0, then return to code 0. fast is high in the
* first 10 ns of each code, as in the settle cycle of the search.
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

* The real tuning transconductor as the load. The primary sits at vdd
* through its coil, and the sense capacitor sees the M1 gate bias.
xtune sense vdd vtune_p vtune_n fast ib_tune vdd 0 tune_gm
rsense sense 0 8k

* Known RC steps (5 ns and 3 ns) that check the error measurement. They take
* the buffered edges, whose delay of 0.1 to 0.2 ns the check allows for.
bref_a ref_a_src 0 v = v(b0)
rref_a ref_a_src ref_a 10k
cref_a ref_a 0 0.5p
bref_b ref_b_src 0 v = v(b1)
rref_b ref_b_src ref_b 6k
cref_b ref_b 0 0.5p

.save v(xtune.gate_p) v(xtune.gate_n) v(ref_a) v(ref_b) v(vtune_p) v(vtune_n) v(fast)

.control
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
  let final_gate_p[k] = v(xtune.gate_p)
  let final_gate_n[k] = v(xtune.gate_n)
  let final_ref_a[k] = v(ref_a)
  let final_ref_b[k] = v(ref_b)
  let value_p = final_gate_p[k] * 1e3
  let value_n = final_gate_n[k] * 1e3
  echo "gate_p_code_$&k = $&value_p"
  echo "gate_n_code_$&k = $&value_n"
  let k = k + 1
end

* Step through the codes as the search does
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 0
reset
tran 50p 700n

* Read each node at the sample instant, the end of the second 10 ns cycle
* after the code changes, against that code's settled step. Steps under
* 1 mV are left out, because the node does not move.
let check_a = 0
let check_b = 0
let worst = 0
let worst_step = 0
foreach node ref_a ref_b xtune.gate_p xtune.gate_n
  if '$node' eq 'ref_a'
    let target = final_ref_a
  end
  if '$node' eq 'ref_b'
    let target = final_ref_b
  end
  if '$node' eq 'xtune.gate_p'
    let target = final_gate_p
  end
  if '$node' eq 'xtune.gate_n'
    let target = final_gate_n
  end
  let s = 1
  while s < 17
    let before = s - 1
    let after = s - 16 * floor(s / 16)
    let t_sample = 20e-9 + 40e-9 * s + 20e-9
    let step = abs(target[after] - target[before])
    if step gt 1e-3
      * A failed meas keeps the value set here, which reads as a large error
      let sampled = -1e3
      meas tran sampled find v($node) at=$&t_sample
      let error = 100 * abs(sampled - target[after]) / step
      if '$node' eq 'ref_a'
        if error gt check_a
          let check_a = error
        end
      end
      if '$node' eq 'ref_b'
        if error gt check_b
          let check_b = error
        end
      end
      if '$node' ne 'ref_a'
        if '$node' ne 'ref_b'
          echo "error_step_$&s = $&error"
          if error gt worst
            let worst = error
            let worst_step = s
          end
        end
      end
    end
    let s = s + 1
  end
end
echo "error_check_a_pct = $&check_a"
echo "error_check_b_pct = $&check_b"

* Report only if the known steps read exp(-4) and exp(-20/3)
if abs(check_a - 1.8316) lt 0.1
  if abs(check_b - 0.1273) lt 0.01
    echo "error_pct = $&worst"
    echo "error_step = $&worst_step"
  else
    echo "error measurement failed its 3 ns RC check"
  end
else
  echo "error measurement failed its 5 ns RC check"
end
.endc

.end
