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

The figures below come from `bash .ci/run` with an empty HOME in a clean clone of commit 1654410 (28.7 minutes on 8 cores; verdicts SIGNOFF OPEN for `listune`, whose only failed rows, beta_phase and dac_error, stand in `signoff/pending`, and SIGNOFF PASS for `lna_core` and `tune_gm`). The CI run of commit c2f1412, which adds the shared hookup of the logic testbenches, the shared deck text and figure printing of the Python benches and the model bench split into seven decks, gave the same figures and verdicts in 28.7 minutes, and so did the CI run of commit d12bd52, which runs a single deck through the side-by-side runner and prints the logic and flow figures through the shared printer, in 26.6 minutes. The datasheet (`doc/datasheet.rst`) gives every row with its margin. In every whole-circuit bench lna_core and tune_gm are simulated from their extracted layouts (capacitance only) and the other blocks (tune_dac, detector, comparator, bias, the kit buffers) from their schematics, so the sign-off tool labels these rows "on the schematic". The worst value is taken over the four corners and, where the row asks for it, over four seeded mismatch samples at each.

| Row | Limit | At tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 10 dB | 13.12 dB | 13.12 dB | tt | cores extracted | met |
| function | at least 10 dB | 13.12 dB | 11.93 dB | ss_hot | cores extracted | met |
| search_time | at most 700 ns | 665.4 ns | 665.4 ns | ss_hot sample 3 | cores extracted | met |
| search_loss | at most 0.5 dB | 0.052 dB (worst sample) | 0.127 dB | ss_hot sample 2 | cores extracted | met |
| s21_cal | at least 10 dB | 13.09 dB | 11.85 dB | ss_hot | cores extracted | met |
| s11_cal | at most -8 dB | -11.21 dB | -10.79 dB | ss_hot | cores extracted | met |
| nf | at most 4.5 dB | 3.26 dB | 3.82 dB | ss_hot | cores extracted | met |
| nf_stretch | at most 3.0 dB | 3.26 dB | 3.26 dB | tt | cores extracted | missed (stretch, gates nothing) |
| stability_k | above 1 | 2.80 | 2.61 | ss_cold | cores extracted | met |
| stability_delta | below 1 | 0.989 | 0.991 | ss_cold | cores extracted | met |
| tuning_loop | at most 0.01 | 3.1e-7 | 4.0e-7 | ff_cold | cores extracted | met |
| power | at most 17 mW | 9.26 mW | 9.26 mW | tt only | cores extracted | met |
| comparator_offset | none (stretch) | 1.33 mV sigma | 1.33 mV | tt, 30 samples | schematic | measured |
| detector_step | at least 0 mV (stretch) | 11.26 mV | 8.03 mV | ss_hot | schematic | met; detector_margin = 6.0 against 5 |
| band_centre (project row) | at most 5 % | 1.64 % | 3.28 % | ss_hot sample 2 | cores extracted | met |
| beta_phase (project row) | at most 2 degrees | 1.17 | 7.06 | ss_hot | cores extracted | missed, pending |
| dac_error (project row) | at most 1 % | 4.9 % | 50.5 % | ss_cold | schematic | missed, pending |
| cosim_done (project row) | at most 700 ns | 667.4 ns | 667.4 ns | ss_hot | schematic | met |
| bias_error (project row) | at most 5 % | 0.48 % | 0.92 % | ff_cold | schematic | met |
| core_stability_k (lna_core) | above 1 | see Layout | | | extracted | met at every corner |
| tune_loop (tune_gm) | at most 0.01 | see Layout | | | extracted | met at every corner |
| iip3 | at least -14 dBm | +2.60 dBm | +1.30 dBm | ff_cold | model fitted on cores extracted | met |
| iip3_stretch | at least -8 dBm | +2.60 dBm | +2.60 dBm | tt | model | met |
| model_gain | at most 0.7 dB | 0.055 dB | 0.090 dB | ss_hot | model against cores extracted | met |
| im3_slope (project row) | at most 0.5 dB/dB | 0.12 | 0.17 | ss_hot | cores extracted | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | 0, 0 | 800 model chips at 4 corners | RTL with the model | met |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 0.966 ns, 0.093 ns | | setup at slow, hold at fast, 5 % derate | routed logic | met |

In that run every planted fault was caught: the bias mirror drawn at minimum length failed bias_error (26 to 65 %), the lna_core guard ring without its contact row failed LVS, the code that wins on its first decision alone failed logic_bench (495 failed checks), and the degeneration coil typed as 0.06 nH failed model_gain at every corner (1.52 to 2.04 dB, worst at ff_cold). The logic's own power from the flow's report is 140 uW (slow) to 211 uW (fast), which the power row, measured on the transistors with the logic in d_cosim, leaves out.

### Calibration at each corner

The search runs on the whole circuit with the logic in d_cosim, then the same sample is swept in AC. The band centre is the least-S11 frequency at the chosen code, from a 5 MHz sweep from 2.0 to 3.0 GHz (CI run above, no mismatch).

| Corner | Chosen code | AC peak code | Least-S11 code | Band centre | Gain after calibration |
|---|---|---|---|---|---|
| tt | 14 | 8 | 15 | 2.480 GHz (1.6 %) | 13.12 dB |
| ss_hot | 15 | 15 | 15 | 2.445 GHz (0.2 %) | 11.93 dB |
| ss_cold | 15 | 15 | 15 | 2.425 GHz (0.6 %) | 12.88 dB |
| ff_cold | 7 | 8 | 15 | 2.475 GHz (1.4 %) | 13.95 dB |

The gain at 2.44 GHz varies by only about 0.1 dB over the codes, because the input loop's Q is near 1, so the search stops on the first code that no later code beats by more than the comparator's error. Under mismatch the chosen codes at tt were 3, 4, 4 and 7, and the band centre stayed within 3.3 % at every corner and sample. beta is held in phase at tt and ff_cold but lags by 5.6 to 7.1 degrees at ss_cold and ss_hot, and it only reaches -0.014 at code 15 (pending rows `beta_phase` and `tuning_range`).

### Schematic and extracted

The same benches at tt with every block on schematic (`signoff sim ... --schematic`, no wire-load estimates left in the drawn cells' schematics) against the CI run with the cores extracted:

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
| tune_gm | 7,461 um2 | 146.9 fF | 0 errors | match | tune_loop, ring ratio 3.0e-7 at tt, 4.0e-7 at ff_cold |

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

`make -k -j6 crossings` runs each block's shortest bench at fast and hot at 1.08 V, slow transistors with fast passives, fast transistors with slow passives, hot coils, the M1 gate capacitance at +-12 % and earlier reset releases. `doc/crossings.rst` records the results. Every locked row holds there; the detector margin falls to 4.6 to 4.8 at two crossings, which stands in `signoff/pending`.

### Time

The CI run of commit 1654410 took 28.7 minutes of wall time on 8 cores and 13,188 processor seconds. The spec check of `listune` took 1,566 s with eight runs side by side, and its fault check 152 s after it: signoff gives each of the three faults two of the eight cores, so the faulted model bench ran two corners at a time, each corner as four ngspice runs side by side. The two drawn cores' configurations ran beside it and ended within the first minute, and so did `make test`. The table gives the wall time of each bench's runs in that CI run, read from the times of the files in each run's folder, with eight runs sharing the machine. A run alone takes less: a calibrate run took 165 to 200 s and a detector run 146 s while the benches were designed. The same machine ran the same calibrate runs in 245 to 294 s in an earlier CI run, so the whole run's time moves by a few minutes with the load of the machine. The CI run of commit c2f1412 also took 28.7 minutes: its calibrate runs took 292 to 431 s and its spec check 1,601 s, and its fault check took 116 s with the model bench as seven decks a corner.

| Bench | Runs in a whole sign-off | Wall time of one run in the CI run |
|---|---|---|
| calibrate | 20 (4 corners, 16 mismatch samples) | 288 to 365 s |
| offset | 30 (mismatch at tt) | 70 to 111 s |
| kick | 4 | 311 to 341 s (beside the model bench's four decks a corner) |
| detector | 4 | 136 to 155 s |
| model | 4, and 4 more for the planted fault | 104 to 124 s (four ngspice runs side by side; seven since commit 4bee1a8) |
| noise | 4 | 71 to 97 s |
| sparam | 4 | 33 to 66 s |
| cosim | 4 | 32 to 37 s |
| dac | 4 | 23 to 31 s |
| bias | 4, and 4 more for the planted fault | 2 to 4 s |
| core (lna_core) | 4 | under 5 s |
| tuneloop (tune_gm) | 4 | under 41 s for all four |
| logic | 1, and 1 more for the planted fault | 4 s |
| flow | 1 | 122 s (2 cores) |
| twotone (record) | outside CI | about 6 processor minutes a corner, alone |
| linearity (record, `make linearity`) | outside CI | 2,468 processor seconds at tt, alone |

Three choices keep the run short without changing what a bench reads. The offset search bisects in 9 steps, which leave a bracket of 39 uV, 3 % of the offset sigma. The detector bench holds its 5 ps step only while the holds track, and reads the droop over 590 ns at 20 ps steps (0.0011 mV at tt against 0.0010 mV at 5 ps). The model bench runs its small-signal deck and its six two-tone runs side by side (at tt alone: 45 s of wall time for 240 processor seconds).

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

The analog top level is `design/listune.spice` (subcircuit `listune`) and the logic is `rtl/cal_fsm.sv`. In the analog netlist the logic-facing nets are b0 to b3 (the code), sample_a, sample_b, swap, fast, dec and the buffered clock, and the benches close the loop with the logic in ngspice's d_cosim.

## Layout of the project

| Path | Contents |
|---|---|
| `design/*.sch` | leaf cells as xschem schematics, netlisted by `make` into `build/spice/` |
| `design/coils.spice` | the transformer, Ls and Lload as lumped models with Q = 10 |
| `design/listune.spice` | the analog top level |
| `layout/` | the Magic scripts of lna_core and tune_gm, their shared drawing procedures, the EXTBlock step and the snapshot script |
| `rtl/` | the calibration state machine and its d_cosim wrapper |
| `benches/` | ngspice decks and the ngspice scripts they source for the detector and offset readings, the Python benches (calibration, model, two-tone and linearity records, logic) with their shared deck runner, the logic benches with their shared hookup of the calibration logic, and the included code levels |
| `tools/rfmeas.py` | measurements of the benches (K, Delta, noise figure, beta, tone, ring ratio) |
| `tests/` | the logic testbench, the measurement tests and the planted faults |
| `signoff/` | the three sign-off configurations, the locked limits and the pending list |
| `model/` | the real-number model, its designed passives and its sweep |
| `flow/` | the OpenROAD flow script, configuration and SDC of the calibration logic |
| `crossings/` | the configuration of the crossing runs, which run outside CI |
| `doc/` | the datasheet and its curves (`doc/plots.py`, `make plots`, needs matplotlib), the design review table, the design failures, the crossing and linearity records and the layout snapshots |
