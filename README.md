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

You need the sign-off tool `signoff` (installed on the build machine) besides ngspice, xschem, Icarus Verilog and Yosys. The project is signed off only when the last line of `signoff run signoff/listune.toml` reads SIGNOFF PASS. Any other verdict, SIGNOFF OPEN included, means that rows are still open, and `signoff/pending` lists them.

## Results

Every figure below is from the schematic (no layout is drawn yet), from the run `signoff run signoff/listune.toml` on this revision (the CI run, `bash .ci/run`, in a clean clone; verdict SIGNOFF OPEN). The worst value is taken over the four corners (tt, ss_hot, ss_cold, ff_cold) and, where the row asks for it, over four seeded mismatch samples at each. The value at tt is listed too.

| Row | Limit | At tt | Worst | Where | Status |
|---|---|---|---|---|---|
| function_tt | at least 10 dB | 15.94 dB | 15.94 dB | tt | met |
| function | at least 10 dB | 15.94 dB | 14.85 dB | ss_hot | met |
| search_time | at most 700 ns | 645.4 ns (worst sample) | 645.4 ns | ss_hot sample 4 | met |
| search_loss | at most 0.5 dB | 0.04 dB (worst sample) | 0.10 dB | ss_cold sample 3 | met |
| s21_cal | at least 10 dB | 15.55 dB | 14.53 dB | ss_hot | met |
| s11_cal | at most -8 dB | -11.63 dB | -10.38 dB | ff_cold | met |
| nf | at most 4.5 dB | 3.88 dB | 4.30 dB | ss_hot | met |
| nf_stretch | at most 3.0 dB | 3.88 dB | 3.88 dB | tt | missed (stretch, gates nothing) |
| stability_k | above 1 | 2.74 | 2.74 | tt | met |
| stability_delta | below 1 | 0.989 | 0.990 | ff_cold | met |
| tuning_loop | at most 0.01 | 1.7e-7 | 2.3e-7 | ff_cold | met |
| power | at most 17 mW | 7.42 mW | 7.42 mW | tt only | met |
| comparator_offset | none (stretch) | 1.34 mV sigma | 1.34 mV | tt, 30 samples | measured |
| detector_step | at least 0 mV (stretch) | 18.8 mV | 13.95 mV | ss_hot | met; detector_margin = 10.4 against 5 |
| iip3, iip3_stretch, model_gain | -14 dBm, -8 dBm, 0.7 dB | | | | not built: the real-number model comes later |
| logic_bench, logic_reset | 0, 0 | | | | not built: the logic bench comes with the model |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | | | | not built: the OpenROAD flow comes later |

Every transistor row is met at every corner. The rows of the model, the logic bench and the flow are not built yet and stand in `signoff/pending`, with the layout, the planted faults, the crossing runs and three plan budgets that the first cut misses (the phase of beta, the tuning DAC settling and the detector ripple).

Other figures of the same run at tt: the search chose code 15, which is also the peak of the AC sweep, while the least-S11 code is 0; arg(beta) lags by 24 degrees at code 0 and 38 degrees at code 15; beta runs from +0.17 (code 0) to -0.14 (code 15); Re(Zin) is 29 ohm at the peak code and 40 ohm at the least-S11 code; the tuning path makes 35 % (code 7) to 69 % (code 15) of the output noise; the comparator offset sigma is 1.34 mV over 30 samples, and the detector moves 13.95 mV for 0.5 dB at ss_hot, so the detector margin is 10.4 sigma.

### Processor time

The sign-off report (`report.json`) gives the time of each check only: the spec check took 632 s of wall time on 8 cores in the CI run. The processor time of one run of each bench at tt was taken by running the deck that the sign-off tool wrote again under `/usr/bin/time`, with the tool's start-up file (one thread). The calibrate decks are those of this revision; the other decks were timed from the first whole sign-off run, whose comparator had smaller swap switches and whose detector bench has been edited since.

| Bench | Runs in a whole sign-off | Processor time of one run at tt |
|---|---|---|
| calibrate | 20 (4 corners, 16 mismatch samples) | 118 s for the transient and 5 s for the sweep, against the plan's 4 minutes |
| sparam | 4 | 12 s |
| noise | 4 | 9 s |
| kick | 4 | 109 s |
| detector | 4 | 153 s |
| offset | 30 (mismatch at tt) | 17 s |

The benches dac, bias and cosim (the tuning DAC's code table, the bias start-up and the d_cosim hookup with a fixed comparator pattern) carry no row, so `signoff run` does not run them. Run each with `signoff sim signoff/listune.toml BENCH --corner tt`.


## Quick start

Run the whole circuit through its own calibration at the typical corner:

```
make && signoff sim signoff/listune.toml calibrate --corner tt --samples 0
```

Run the tests (the logic testbench, its synthesis check and the measurement tests):

```
make test
```

`bash .ci/run` does what CI does: it installs what the tests import, builds everything from source, runs the tests, runs `signoff run signoff/listune.toml` whole and prints `signoff/pending`.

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
| `rtl/` | the calibration state machine and its d_cosim wrapper |
| `benches/` | ngspice decks and the calibration run |
| `tools/rfmeas.py` | measurements of the benches (K, Delta, noise figure, tone, ring ratio) |
| `tests/` | the logic testbench and the measurement tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures |
