# listune

listune is a self-calibrating low-noise amplifier for the 2.44 GHz band on IHP SG13G2, built in sg13_lv devices for 1.08 to 1.32 V and -40 to 105 C. An inductively degenerated cascode is matched through a transformer whose primary is driven by a tuning transconductor, so the ratio of primary to secondary current sets the input resonance. At start-up a state machine steps a 4-bit tuning code through all 16 values, a square-law detector holds the output power of the incoming tone for the new code and for the best code so far, and a StrongARM comparator with an input swap keeps the better one.

```
                     vdd                        vdd
                      |                          |
                  L1 primary                   Lload
rfin -- pad -- L2 secondary (k = 0.6) --+       |
                      |                 |    lna_core --+-- rfout (50 ohm)
                  tune_gm <-- sense ----+       |       |
                   ^    ^                       Ls   detector (holds A, B)
        vtune_p, vtune_n   fast                 |       |  va, vb
                 tune_dac <-- b3..b0 ---+      vss  comparator (swap)
                                        |               | dec
      clk, rst_n --> cal_fsm (SystemVerilog) <----------+
                                        +--> sample_a, sample_b, swap, fast, done
```

## Set-up

You need the sign-off tool `signoff` (installed on the build machine) besides ngspice 45, xschem, Magic, KLayout's Python module, Icarus Verilog and Yosys with the slang frontend built in (`read_slang`, no `-m slang`). Set `PDK_ROOT` to the folder that holds `ihp-sg13g2` (for example `export PDK_ROOT=/opt/pdk`); make stops with a message when it is unset. xschem keeps its state in `build/home`, so the build works with an empty or read-only HOME.

Run the whole circuit through its own calibration at the typical corner (this builds the netlists, the two layouts and the logic first):

```
make && signoff sim signoff/listune.toml calibrate --corner tt --samples 0
```

Run the tests (the logic testbench, its synthesis check and the measurement tests):

```
python3 -m pip install -r requirements-test.txt && make test
```

`bash .ci/run` does what CI does: it installs what it uses, builds everything from source, runs the tests, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`. The project is signed off only when the last line of `signoff run` reads SIGNOFF PASS for every configuration. Any other verdict, SIGNOFF OPEN included, means that rows are still open, and `signoff/pending` lists them with their reasons.

## Results

The figures below come from `bash .ci/run` with an empty HOME in a clean clone of commit 17dec26 (42.7 minutes on 8 cores; verdicts SIGNOFF OPEN for `listune`, whose failed rows comparator_error, comparator_bias, beta_phase and dac_error all stand in `signoff/pending`, and SIGNOFF PASS for `lna_core` and `tune_gm`). The datasheet (`doc/datasheet.rst`) gives every row with its margin. In every whole-circuit bench lna_core and tune_gm are simulated from their extracted layouts (capacitance only) and the other blocks (tune_dac, detector, comparator, bias, the kit buffers) from their schematics, so the sign-off tool labels these rows "on the schematic". The worst value is taken over the four corners and, where the row asks for it, over the seeded mismatch samples at each. Every bench drives vdd from an ideal source at the IP's pin, and vdd is the AC ground of the cascode gate (M2), the cold end of the transformer primary and the top of Lload, so the figures hold only with vdd decoupled at the IP; series inductance on vdd without that decoupling is not covered by them.

| Row | Limit | At tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 10 dB | 13.13 dB | 13.13 dB | tt | cores extracted | met |
| function | at least 10 dB | 13.13 dB | 11.93 dB | ss_hot | cores extracted | met |
| search_time | at most 700 ns | 665.4 ns | 665.4 ns | ss_hot sample 3 | cores extracted | met |
| search_loss | at most 0.5 dB | 0 dB | 0.0096 dB | tt sample 4 | cores extracted | met |
| s21_cal | at least 10 dB | 13.09 dB | 11.86 dB | ss_hot | cores extracted | met |
| s11_cal | at most -8 dB | -11.21 dB | -10.79 dB | ss_hot | cores extracted | met |
| nf | at most 4.5 dB | 3.33 dB | 3.87 dB | ss_hot | cores extracted | met |
| nf_stretch | at most 3.0 dB | 3.33 dB | 3.33 dB | tt | cores extracted | missed (stretch, gates nothing) |
| stability_k | above 1 | 3.17 | 3.04 | ss_cold | cores extracted | met |
| stability_delta | below 1 | 0.989 | 0.990 | ss_cold | cores extracted | met |
| tuning_loop | at most 0.01 | 2.8e-7 | 3.7e-7 | ff_cold | cores extracted | met |
| power | at most 17 mW | 8.45 mW at the chosen code 8; codes 9 to 15 draw more, because tune_gm's M8 carries the vtune_n current | 8.45 mW | tt only | cores extracted | met |
| comparator_offset | none (stretch) | 1.11 mV sigma | 1.11 mV | tt, 30 samples | schematic | measured |
| detector_step | at least 0 mV (stretch) | 28.81 mV | 26.62 mV | ss_hot | schematic | met; detector_margin = 24.0 against 5 |
| detector_slope (project row) | at least 25 mV | 28.81 mV | 26.62 mV | ss_hot | schematic | met |
| comparator_error (project row) | at most 0.67 mV sigma | 1.11 mV | 1.18 mV | ff_cold, 30 samples | schematic | missed, pending |
| comparator_bias (project row) | at most 0.2 mV | 0.24 mV | 0.38 mV | ff_cold | schematic | missed, pending |
| held_level (project row) | 0.256 to 0.408 V | | 0.256 to 0.407 V | ss_hot, ss_cold, 30 samples each | schematic | met |
| hold_drift (project row) | at most 0.2 mV | 0.041 mV | 0.185 mV | ss_cold | cores extracted | met |
| search_found (project row) | at most 0.03 dB | 0 dB | 0 dB | tt and ss_hot | cores extracted | met |
| search_found_detuned (project row) | at most 0.03 dB | 0.0014 dB | 0.0014 dB | tt, gate capacitance 260 fF lower | cores extracted | met |
| band_centre (project row) | at most 5 % | 0.41 % | 1.84 % | ff_cold sample 3 | cores extracted | met |
| beta_phase (project row) | at most 2 degrees | 1.54 | 6.17 | ss_hot | cores extracted | missed, pending |
| dac_error (project row) | at most 1 % | 1.52 % | 2.67 % | ss_cold | tune_gm extracted | missed, pending |
| cosim_done (project row) | at most 700 ns | 667.4 ns | 667.4 ns | ss_hot | schematic | met |
| bias_error (project row) | at most 5 % | 0.48 % | 0.92 % | ff_cold | schematic | met |
| core_stability_k (lna_core) | above 1 | see Layout | | | extracted | met at every corner |
| tune_loop (tune_gm) | at most 0.01 | see Layout | | | extracted | met at every corner |
| iip3 | at least -14 dBm | +1.87 dBm | +1.06 dBm | ff_cold | model fitted on cores extracted | met |
| iip3_stretch | at least -8 dBm | +1.87 dBm | +1.87 dBm | tt | model | met |
| model_gain | at most 0.7 dB | 0.058 dB | 0.093 dB | ss_hot | model against cores extracted | met |
| im3_slope (project row) | at most 0.5 dB/dB | 0.30 | 0.45 | ss_hot | cores extracted | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | 0, 0 | 800 model chips at 4 corners | RTL with the model | met |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 0.966 ns, 0.093 ns | | setup at slow, hold at fast, 5 % derate | routed logic | met |

In that run every planted fault was caught: the bias mirror drawn at minimum length failed bias_error (26 to 65 %), the lna_core guard ring without its contact row failed LVS, the code that wins on its first decision alone failed logic_bench (2,423 failed checks), both holds closed at the end of settle failed it with 2,698, fast left high through sample failed it with 992, and the degeneration coil typed as 0.06 nH failed model_gain at every corner (1.51 to 2.03 dB, worst at ff_cold). The logic's own power from the flow's report is 140 uW (slow) to 211 uW (fast), which the power row, measured on the transistors with the logic in d_cosim, leaves out.

### Calibration at each corner

The search runs on the whole circuit with the logic in d_cosim, then the same sample is swept in AC. The band centre is the least-S11 frequency at the chosen code, from a 5 MHz sweep from 2.0 to 3.0 GHz (CI run above, no mismatch). rst_n rises at 600 ns, 580 ns after the supply ramp.

| Corner | Chosen code | AC peak code | Least-S11 code | Band centre | Gain after calibration | Gain loss |
|---|---|---|---|---|---|---|
| tt | 8 | 8 | 15 | 2.450 GHz (0.4 %) | 13.13 dB | 0 dB |
| ss_hot | 15 | 15 | 15 | 2.445 GHz (0.2 %) | 11.93 dB | 0 dB |
| ss_cold | 15 | 15 | 15 | 2.425 GHz (0.6 %) | 12.89 dB | 0 dB |
| ff_cold | 7 | 8 | 15 | 2.475 GHz (1.4 %) | 13.94 dB | 0.0004 dB |

Under mismatch the search chose the AC peak code or the code next to it in all 16 samples, with at most 0.0096 dB lost (tt sample 4), and the band centre stayed within 1.8 % of 2.44 GHz. S21 and S11 at 2.44 GHz at each code, from the same runs' AC sweeps (codes 0 to 15):

| Run | S21 (dB) | S11 (dB) |
|---|---|---|
| tt | 13.089 13.116 13.136 13.151 13.163 13.173 13.182 13.192 **13.201** 13.199 13.198 13.196 13.194 13.192 13.190 13.188 | -11.26 to -11.49 |
| ss_hot | 11.858 11.896 11.920 11.938 11.952 11.965 11.979 11.998 12.017 12.023 12.026 12.029 12.031 12.033 12.035 **12.036** | -10.79 to -11.07 |
| tt, gate capacitance 260 fF lower (chosen code 4, AC peak code 3) | 14.055 14.073 14.082 **14.086** 14.084 14.078 14.066 14.047 14.027 14.013 14.001 13.989 13.979 13.969 13.959 13.950 | -19.38 to -14.74 |
| ss_hot, gate capacitance 260 fF lower (chosen code 4, AC peak code 5; one run outside CI, with the detector's earlier 30 fF on nd) | 12.844 12.880 12.900 12.911 12.917 **12.918** 12.913 12.902 12.889 12.881 12.873 12.865 12.858 12.850 12.844 12.837 | -20.28 to -15.35 |

The AC peak code is in bold.

The gain at 2.44 GHz varies by only 0.1 to 0.2 dB over the codes, because the input loop's Q is near 1, so neighbouring codes differ by a few thousandths of a dB. With the detector at 53 mV/dB or more, a comparator error of about 1 mV and a held level that drifts by under 0.1 mV over the search, the search now ends on the AC peak code or next to it. The row search_found_detuned lowers the M1 gate capacitance by 260 fF, which puts the AC peak on code 3 at tt; the search chose code 4, 0.0014 dB down, while a loop that ended on code 15 whatever it saw would lose 0.136 dB there, against the row's 0.03 dB. At ss_hot the same offset puts the peak only on code 5, and an offset that reaches codes 0 to 3 there (400 fF or more) leaves the sense node with almost no capacitance, so the transient stops at the supply ramp; that case stands in `signoff/pending`. beta is held in phase at tt and ff_cold but lags at ss_hot and ss_cold, and it reaches only -0.0027 at code 15 (pending rows `beta_phase` and `tuning_range`).

### What the loop sees

The detector zeroes its own level while reset is asserted, when both holds track: an amplifier sets a trim source at the square-law drain so that the load node sits at a reference matched to the load, and a 1 pF capacitor holds the trim gate afterwards. The held level then starts at one place for any gain and mismatch sample, and the load can be large enough for 50 mV/dB. The comparator's first pair has no cascodes, so the followers set the top of its input range (0.45 V at ss_hot and ss_cold). The figures below come from the CI run above, on the schematic.

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| Detector step for 0.5 dB, S21 at 11 dB (35.5 mV at rfout) | 28.8 mV | 26.6 mV | 42.3 mV | 30.6 mV | 25 mV |
| Held level after the step, S21 at 11 and 17 dB | 0.463, 0.371 V | 0.352, 0.263 V | 0.289, 0.161 V | 0.575, 0.486 V | inside the comparator's range |
| Ripple at the hold | 0.099 mV | 0.048 mV | 0.082 mV | 0.192 mV | 0.2 mV |
| Settling to 1 % after a 0.5 dB step | 10.2 ns | 13.9 ns | 12.7 ns | 9.4 ns | 12 ns (open) |
| Droop over 590 ns | 0.009 mV | 0.010 mV | 0.009 mV | 0.007 mV | 0.5 mV |
| Best hold moved by a swap toggle, 5 mV held difference | 0.089 mV | 0.083 mV | 0.085 mV | 0.098 mV | 0.1 mV |
| Detector and comparator supply | 504 uA | 477 uA | 442 uA | 541 uA | 0.4 mA at tt (open) |
| Comparator error sigma, 30 samples, worse test level | 1.11 mV | 1.12 mV | 1.05 mV | 1.18 mV | 0.67 mV (open) |
| Comparator error without mismatch | 0.24 mV | 0.17 mV | 0.25 mV | 0.38 mV | 0.2 mV (open) |
| Held-level drift over the search, code 8, rst_n at 600 ns | 0.041 mV | 0.045 mV | 0.185 mV | 0.132 mV | 0.2 mV |
| vtune error at the sample instant (dac bench) | 1.52 % | 1.93 % | 2.67 % | 1.51 % | 1 % (open) |

The detector margin, detector_step over comparator_offset, is 26.62 mV over 1.11 mV, or 24.0 against 5; with the worst error sigma of the four corners (1.18 mV at ff_cold) it is 22.5. The comparator's held-level test levels, 0.256 and 0.408 V, are the lowest and highest held level of the held bench over 30 samples at ss_cold and ss_hot. Before the comparator's cascodes came off, its error without mismatch at the levels that the detector then gave (0.368 and 0.432 V) was 0.347 mV at ss_hot and 0.786 mV at ss_cold, and its first stage ran in triode there (0.372 V at ss_hot gave 3.84 mV sigma over 20 samples in the review of the built specification). After the change the same levels gave 0.181 and 0.354 mV without mismatch, and 1.14 and 1.15 mV sigma over 30 samples (offset bench, outside CI). At the final test levels the CI run gives 0.17 mV at ss_hot and 0.25 mV at ss_cold without mismatch, and 1.12 and 1.05 mV sigma over 30 samples.

### Schematic and extracted

The same benches at tt with every block on schematic (`signoff sim ... --schematic`, no wire-load estimates left in the drawn cells' schematics) against the CI run of commit d12bd52 with the cores extracted, before the detector, comparator and tune_gm feed resistors of this revision:

| Figure | Schematic | Cores extracted | Change |
|---|---|---|---|
| s21_cal | 13.85 dB | 13.09 dB | -0.76 dB |
| s11_cal | -11.85 dB | -11.21 dB | +0.64 dB |
| nf | 3.20 dB | 3.26 dB | +0.06 dB |
| least K (sparam) | 3.40 | 2.80 | -0.60 |
| beta_phase | 1.87 degrees | 1.17 degrees | -0.70 degrees |
| peak code, least-S11 code | 5, 0 | 8, 15 | the resonance falls, so the search moves up |
| core_stability_k (lna_core alone) | 1.84 | 1.27 | -0.57 |
| tune_loop (tune_gm) | 3.0e-7 | 3.0e-7 | none |

The input loop (L2 5.6 nH, Ls 0.6 nH) is centred on the extracted lna_core, whose sense node carries 75 fF of wiring against the 20 fF estimated before it was drawn. On the schematic it sits about 8 % higher.

### Layout

| Cell | Area | Wiring capacitance | DRC | LVS | Own row |
|---|---|---|---|---|---|
| lna_core | 10,058 um2 | 245.8 fF | 0 errors | match | core_stability_k, least K 1.27 at tt, 1.24 at ff_cold |
| tune_gm | 7,461 um2 | 143.2 fF | 0 errors | match | tune_loop, ring ratio 4.0e-7 at ff_cold, the worst corner |

`layout/lna_core.tcl` and `layout/tune_gm.tcl` draw the cores in Magic (`make layout`), and `layout/extblock.py` adds the EXTBlock layer over the poly resistors and nSD over rhigh, which Magic leaves out. In lna_core, M3 (the bias diode) sits at the centroid of M1's two halves with dummies, the cascode's two halves sit over them, and the output path runs up the axis. In tune_gm, the common-gate pair is interdigitated ABBAABBA with end dummies. Both have a p+ guard ring tied to vss, and tune_gm has an n+ ring around its PMOS. The transformer must be drawn with the cold end of the primary facing the gate end of the secondary, because the winding capacitance otherwise adds a fixed beta of about +0.035.

![lna_core layout](doc/lna_core_layout.png) ![tune_gm layout](doc/tune_gm_layout.png)

### Linearity record

`signoff sim signoff/listune.toml twotone --corner CORNER --schematic` runs two tones at 2.40 and 2.48 GHz at codes 0, 7 and 15, at -30 and -25 dBm a tone, and a single tone at code 7 from -30 to -6 dBm. It is a record outside CI (about 6 processor minutes a corner), run on the schematic, and the real-number model will take its parameters from such runs.

| Corner | Least IIP3 (code) | IM3 slope | Least cascode Vds margin at -25 dBm a tone | Input P1dB (code 7) |
|---|---|---|---|---|
| tt | +2.4 dBm (0) | 3.01 to 3.02 dB/dB | 0.19 V | -8.4 dBm |
| ss_hot | +3.7 dBm (7) | 2.90 dB/dB | 0.22 V | -7.7 dBm |
| ss_cold | +1.8 dBm (0) | 3.00 dB/dB | least Vds 0.44 V | -8.0 dBm |
| ff_cold | +1.3 dBm (0) | 3.15 to 3.17 dB/dB | 0.15 V | -9.4 dBm |

At ss_cold the deck at code 15 stopped on its operating point (timestep too small at a kit buffer's internal node) with both trap and gear integration, so that corner lists codes 0 and 7 only, read from the run's records, and the cascode margin there is given as its least Vds because the saturation voltage is read from the failed code's operating point.

### Crossing runs

`make -k -j6 crossings` runs each block's shortest bench at fast and hot at 1.08 V, slow transistors with fast passives, fast transistors with slow passives, hot coils, the M1 gate capacitance at +-12 % and earlier reset releases. `doc/crossings.rst` records the results. Every locked row holds there. The detector of this revision was run again at the two crossings where the first one was weakest: its step is 17.9 and 19.3 mV, under the 25 mV of detector_slope (pending as `crossing_detector_slope`), with a margin of 15 or more over the comparator's error sigma.

### Time

The CI run of commit 17dec26 took 42.7 minutes of wall time on 8 cores (2,561 s): the spec check of `listune` took 2,419 s with eight runs side by side and its fault check 136 s after it, while the two drawn cores' configurations and `make test` ended within the first minutes beside it. That is 12.7 minutes over the specification's aim of 30 minutes and within 45. The runs that cost it, against the CI run of commit 1654410 (28.7 minutes):

- calibrate, 21 runs: the transient grew from 920 to 1,320 ns, because rst_n now rises at 600 ns (see Design failures, Held level still settling at reset release), and the row search_found_detuned adds one run; about 3,100 processor-seconds more.
- drift, 4 runs of about 415 s: 1,690 s, new.
- offset, 124 runs (30 samples at four corners and one nominal run at each) of 24 to 56 s: 3,880 s, against 30 runs of 70 to 111 s before.
- held, 60 runs (30 samples at ss_cold and ss_hot) of 17 to 27 s: 1,280 s, new.

The table gives the wall time of each bench's runs in that CI run, read from the times of the files in each run's folder, with eight runs sharing the machine. A run alone takes less: a calibrate run with rst_n at 400 ns took 352 to 375 processor-seconds at tt, a drift run 371 s, an offset run (both test levels) 26 to 35 s, a held run 17.7 s, a detector run 174 s at tt and the logic bench 13 to 15 s while the benches were designed.

| Bench | Runs in a whole sign-off | Wall time of one run in the CI run |
|---|---|---|
| calibrate | 21 (4 corners, 16 mismatch samples, 1 detuned at tt) | 392 to 528 s |
| drift | 4 | 406 to 458 s |
| offset | 124 (30 samples and a nominal run at each corner) | 24 to 56 s |
| held | 60 (30 samples at ss_cold and ss_hot) | 17 to 27 s |
| kick | 4 | 254 to 363 s |
| detector | 4 | 180 to 185 s |
| model | 4, and 4 more for the planted fault | 101 to 113 s (seven ngspice runs side by side) |
| noise | 4 | 73 to 94 s |
| sparam | 4 | 35 to 60 s |
| dac | 4 | 25 to 34 s |
| cosim | 4 | 22 to 27 s |
| bias | 4, and 4 more for the planted fault | 2 to 5 s |
| logic | 1, and 3 more for the planted faults | 17 s |
| flow | 1 | 116 s (2 cores) |
| core (lna_core), tuneloop (tune_gm) | 4 each | within the first minute |
| twotone (record) | outside CI | about 6 processor minutes a corner, alone |
| linearity (record, `make linearity`) | outside CI | 2,468 processor seconds at tt, alone |

The calibrate runs set the length of the whole run: 20 of them fill the eight cores in about three waves of seven minutes. The long whole-circuit rows (drift and the detuned search) stand first among the project's rows in `signoff/listune.toml`, so they start beside the offset runs and do not trail at the end.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | in | RF input, 50 ohm, through the pad |
| rfout | out | RF output into 50 ohm |
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 50 uA reference current into the pin |
| clk | in | 100 MHz calibration clock |
| rst_n | in | active-low reset; calibration starts when it rises |
| done | out | high once the best code is applied |
| code[3:0] | out | the applied tuning code |

The analog top level is `design/listune.spice` (subcircuit `listune`) and the logic is `rtl/cal_fsm.sv`. In the analog netlist the logic-facing nets are b0 to b3 (the code), sample_a, sample_b, swap, fast, dec and the buffered clock, and the benches close the loop with the logic in ngspice's d_cosim. The datasheet gives the pins of each view.

## Layout of the project

| Path | Contents |
|---|---|
| `design/*.sch` | leaf cells as xschem schematics, netlisted by `make` into `build/spice/`; `design/detector.sch` is typed out by `design/detector_sch.py` |
| `design/coils.spice` | the transformer, Ls and Lload as lumped models with Q = 10 |
| `design/listune.spice` | the analog top level |
| `layout/` | the Magic scripts of lna_core and tune_gm, their shared drawing procedures, the EXTBlock step and the snapshot script |
| `rtl/` | the calibration state machine and its d_cosim wrapper |
| `benches/` | ngspice decks and the ngspice scripts they source for the detector and offset readings, the Python benches (calibration, held-level drift, model, two-tone and linearity records, logic) with their shared deck runner, the logic benches with their shared hookup of the calibration logic, and the included code levels |
| `tools/rfmeas.py` | measurements of the benches (K, Delta, noise figure, beta, tone, ring ratio) |
| `tests/` | the logic testbench, the measurement tests and the planted faults |
| `signoff/` | the three sign-off configurations, the locked limits and the pending list |
| `model/` | the real-number model, its designed passives and its sweep |
| `flow/` | the OpenROAD flow script, configuration and SDC of the calibration logic |
| `crossings/` | the configuration of the crossing runs, which run outside CI |
| `doc/` | the datasheet and its curves (`doc/plots.py`, `make plots`, needs matplotlib), the design review table, the design failures, the crossing and linearity records and the layout snapshots |
