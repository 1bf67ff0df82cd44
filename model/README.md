# listune real-number model

`listune_model.sv` gives S21, S11 and IIP3 of the LNA at 2.44 GHz for a tuning code. It is the small-signal circuit written as equations, so you can use it in a logic testbench or for a record that is too long for the transistors. The coils, the DC block, the tap, the winding capacitance and the pad load are the designed values in `listune_passives.svh`. The transistor quantities come from the model bench at each corner.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| CORNER | parameter | string | parameter set: tt, ss_hot, ss_cold or ff_cold |
| code | in | logic [3:0] | tuning code |
| detune | in | real | fractional shift of the input loop's resonance, 0 as fitted |
| gain_db | out | real | S21 at 2.44 GHz |
| s11_db | out | real | S11 at 2.44 GHz |
| iip3_dbm | out | real | input IP3 of two tones near 2.44 GHz, available power per tone |

The outputs follow code and detune with no delay. While a bit of code is unknown (during reset, for example) they keep their last value, and they are 0 before the first known code. An unknown CORNER stops the simulation with $fatal.

Icarus binds a string parameter only to a literal, so instantiate the model as `listune_model #(.CORNER("ss_hot"))` and not with a parameter of your own module. A macro that expands to a literal works, as `listune_model_sweep.sv` shows.

## Equations

The source (50 ohm) drives rfin, which carries the pad load and the winding capacitance to the primary's hot end. The secondary loop holds L2 with its loss, the tuning term beta * M (M = k * sqrt(L1 * L2)), the winding capacitance at gate_in, the DC block and the gate node. The gate node has a shunt admittance to ground (the sense path of tune_gm, the bias resistor and the wiring) and the M1 gate-source admittance, whose current returns through Ls. M1 drives a current gm * exp(-j * omega * delay) * v_gs, and the cascode passes alpha of it into the drain tank (Lload with its loss, the tank capacitance and the tap into 50 ohm). The real part of the input impedance therefore comes from omega_T * Ls, and a circuit whose coils are not the designed ones disagrees with the model.

beta follows the DAC's signed steps. Codes 0 to 7 lie on the line from beta_0 to beta_7 and codes 8 to 15 on the line from beta_8 to beta_15, because the two signs use different devices in tune_gm.

IIP3 is referred to the input from the gate. The bench finds the peak gate-source amplitude of one tone at the intercept (v_ip3_gate), and the model divides it by the loop's voltage gain from the source EMF to v_gs at the code.

detune scales the DC block, the gate-source capacitance and the gate shunt capacitance by 1 / (1 + detune)^2. The conductances are not scaled.

## Parameters

| Name | Unit | Source in the model bench |
|---|---|---|
| gm, gm_delay | S, s | source current of M1 over v_gs, less the gate-source admittance, mean of the fit codes |
| g_gs, c_gs | S, F | gate-source admittance, from the gate current split (below) |
| g_shunt, c_shunt | S, F | gate shunt admittance, from the same split |
| alpha, c_drain | 1, F | rfout over the drain current, with Lload and the tap at their designed values |
| beta_0, beta_7, beta_8, beta_15 | 1 | primary over secondary current at those codes (real part) |
| v_ip3_gate | V | least over codes 0, 7 and 15 of the two-tone intercept at -30 dBm a tone times the loop gain |

The gate current (the DC block's current, taken as the secondary current less the winding capacitance's share) is the sum of the shunt admittance times the gate voltage and the gate-source admittance times v_gs. One run cannot separate the two, so the bench runs the fit codes a second time with the degeneration coil altered to 1.5 nH, which changes the ratio of v_gs to the gate voltage, and solves both runs together by least squares. At tt the split gives about 650 fF between gate and source, where the operating-point cgs of the M1 fingers sums to only 73 fF, so the operating point is not used.

The fit codes are 0, 7, 8 and 15. The committed sets were typed from the model bench runs listed in the next section. The model bench fits every parameter again at every run, passes the fit as plusargs (`+listune_gm=...`, one for each name in the table), and prints the error of the committed set beside its own as committed_gain_error_db. When that figure grows, copy `corner_set.svh` from the bench's run folder into the model.

## Committed sets

Each set comes from `signoff sim signoff/listune.toml model --corner CORNER --samples 0`, with lna_core and tune_gm extracted from their layouts and the other blocks on schematic.

| Corner | gain_error_db | iip3_dbm | Peak code, model and transistors |
|---|---|---|---|
| tt | 0.055 dB | +2.60 dBm | 15 and 8 |
| ss_hot | 0.090 dB | +4.10 dBm | 15 and 15 |
| ss_cold | 0.062 dB | +1.80 dBm | 15 and 15 |
| ff_cold | 0.029 dB | +1.30 dBm | 15 and 8 |

The gain at 2.44 GHz changes by only 0.1 dB over the codes, so a peak code that differs between the model and the transistors costs under 0.03 dB of gain. It costs noise as well, which the model does not carry: the noise bench with both cores extracted gives 2.59 dB at code 8 and 3.33 dB at code 15 at tt (CI run of commit 17dec26), so a peak code that moves from 8 to 15 costs 0.74 dB of NF.

## Running the sweep

```
iverilog -g2012 -I model -DCORNER='"ss_hot"' -o build/model_sweep.vvp model/listune_model.sv model/listune_model_sweep.sv
vvp -n build/model_sweep.vvp +detune=0.03
```

The sweep prints the parameters in use and one line a code.
