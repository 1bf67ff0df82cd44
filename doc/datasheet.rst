listune datasheet
=================

listune is a self-calibrating low-noise amplifier for the 2.44 GHz band on
IHP SG13G2. It is built in sg13_lv devices, and it gives at least 10 dB of
gain with a matched input over the whole supply and temperature range.

The amplifier is an inductively degenerated cascode (lna_core). Its input is
matched through a transformer whose secondary (L2) carries the gate current
of M1 and whose primary (L1) is driven by a tuning transconductor
(tune_gm). tune_gm senses the gate current through a small capacitor into a
common-gate device and returns a signed, code-controlled copy of it into the
primary. The ratio beta of primary to secondary current changes the
inductance that the gate loop sees to L2 + beta M, so the input resonance
moves with the code. A 4-bit sign-magnitude current DAC (tune_dac) sets beta
through the two bias voltages vtune_p and vtune_n. The transformer, Ls and
Lload are lumped models with a Q of 10 outside the drawn core.

At start-up the calibration logic steps the code through all 16 values. For
each code a MOS square-law detector on rfout is sampled into one of two holds
(A and B), and a StrongARM comparator compares the new hold with the hold of
the best code so far, once directly and once with its inputs swapped. A code
replaces the best only when both decisions say it is larger, so the
comparator's offset turns into a dead zone instead of a bias. A win exchanges
the roles of the two holds, so no held value is ever copied. After code 15
the best code is applied and done is asserted.

The detector zeroes its own level while reset is asserted, so the held level
starts at the same place for any gain and mismatch sample, and its slope is
50 mV/dB or more at every corner. Because the input loop has a Q near 1, the
gain at 2.44 GHz still changes by only 0.1 to 0.2 dB over the codes. The
search keeps the first code that no later code beats by more than the
comparator's error (about 1 mV, or 0.02 dB at the holds), so it ends on or
next to the AC peak of the gain, and the match and noise figure at that code
depend on where the flat top of the gain lies (see Curves).

Pins
----

The IP has two views, and each has its own pins. The analog part is the
subcircuit ``listune`` in ``design/listune.spice``, and the calibration
logic is the module ``cal_fsm`` in ``rtl/cal_fsm.sv``. The logic drives the
analog blocks through kit buffers (sg13g2_buf_2), and the benches close the
loop with the logic in ngspice's d_cosim.

Analog subcircuit ``listune``:

.. csv-table::
   :header: Pin, Direction, Function

   rfin, in, "RF input, 50 ohm, through the pad"
   rfout, out, RF output into 50 ohm
   vdd, supply, positive supply
   vss, supply, ground
   ibias, in, bias reference current into the pin
   clk, in, "buffered calibration clock, strobes the comparator while low"
   b0 to b3, in, "tuning code from the logic, b0 the least significant bit"
   sample_a, in, hold A tracks the detector while high
   sample_b, in, hold B tracks the detector while high
   swap, in, exchanges the holds at the comparator's inputs while high
   fast, in, shorts the vtune feed resistors while high
   dec, out, "high when hold A saw more power (swap low) or hold B did (swap high), held through the next rising clock edge"

Logic module ``cal_fsm``:

.. csv-table::
   :header: Pin, Direction, Function

   clk, in, calibration clock
   rst_n, in, "active-low reset, asserted asynchronously, released through a two-flop synchroniser"
   dec, in, comparator decision
   code[3:0], out, the applied tuning code (b3 to b0)
   sample_a, out, "hold A tracks while high, both holds while reset is asserted"
   sample_b, out, "hold B tracks while high, both holds while reset is asserted"
   swap, out, routes the holds the other way while high
   fast, out, high in the settle cycle and for one cycle after done
   done, out, high once the best code is applied

While reset is asserted, sample_a and sample_b are both high, and only then.
The detector zeroes its level in that state, so rst_n must be held low long
enough for the zeroing to settle (see Operating conditions).

Operating conditions
--------------------

.. csv-table::
   :header: Quantity, Condition, Note

   Supply, 1.08 to 1.32 V, 1.20 V typical
   Supply impedance, "vdd held by a low-impedance source at the IP, as in every bench, which drives it from an ideal source", "vdd is the AC ground of the cascode gate (M2), the cold end of the primary and the top of Lload, so it must be decoupled at the IP; series inductance on vdd without that decoupling is not covered by these figures"
   Temperature, -40 to 105 C, 27 C typical
   Bias current, 50 uA into ibias, one mirror output for each block
   Clock, 100 MHz (95.8 MHz at the least), "square wave with 100 ps edges, as the benches run it"
   Reset release, at least 580 ns after the supply and bias reach their levels, "the sign-off benches ramp both over 20 ns and release rst_n at 600 ns"
   Input during calibration, a 2.44 GHz tone at -30 dBm from 50 ohm, the level at which the detector is sized
   Load, 50 ohm on rfout

The search takes a fixed number of clock cycles: done rises 665.3 to 665.4 ns
after rst_n at 100 MHz in the calibrate bench and 670 ns at the latest in
the logic bench, which releases reset at every phase of the clock. That is
67 clock cycles at the most, so the 700 ns bound holds down to a clock of
95.8 MHz. The benches run the clock at 100 MHz only.

Keep rst_n low for at least 580 ns after the supply and ibias reach their
levels. While it is low the detector zeroes its level, which takes up to
about 100 ns, and the gate bias of M1 settles through its poly resistor
(about 30 ns, 8 kohm and 3.8 pF). The slowest node is the gate bias of
tune_gm's common-gate pair, which charges 2 pF from a few microamperes and
reaches its level about 550 ns after the ramp at ss_cold. A release at
400 ns left the held level drifting by 1.8 mV over the search at ss_cold,
against 0.2 mV, so the benches release rst_n at 600 ns, where the drift
bench reads 0.04 mV at tt, 0.04 mV at ss_hot, 0.19 mV at ss_cold and
0.13 mV at ff_cold (CI run of commit 17dec26).

Results
-------

Every row below is judged at the four sign-off corners unless it names its
corners. The corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 105 C, slow
passives), ss_cold (1.08 V, -40 C, slow passives) and ff_cold (1.32 V,
-40 C, fast passives). Rows with samples are also judged over four
fixed-seed mismatch samples at each corner.

The figures come from ``bash .ci/run`` in a clean clone of commit 17dec26.
In the whole-circuit benches lna_core and tune_gm are simulated from their
extracted layouts (capacitance only) and the other blocks from their
schematics, which the table calls "cores extracted". The margin is the
distance from the worst figure to the limit, positive when the row is met.

.. csv-table::
   :header: Row, Limit, Worst figure, Worst corner, Margin, Netlist, Status

   function_tt, at least 10 dB, 13.13 dB, tt only, 3.13 dB, cores extracted, met
   function, at least 10 dB, 11.93 dB, ss_hot, 1.93 dB, cores extracted, met
   search_time, at most 700 ns, 665.4 ns, ss_hot sample 3, 34.6 ns, cores extracted, met
   search_loss, at most 0.5 dB, 0.0096 dB, tt sample 4, 0.490 dB, cores extracted, met
   s21_cal, at least 10 dB, 11.86 dB, ss_hot, 1.86 dB, cores extracted, met
   s11_cal, at most -8 dB, -10.79 dB, ss_hot, 2.79 dB, cores extracted, met
   nf, at most 4.5 dB, 3.87 dB, ss_hot, 0.63 dB, cores extracted, met
   nf_stretch, at most 3.0 dB (stretch), 3.33 dB, tt only, -0.33 dB, cores extracted, missed (gates nothing)
   stability_k, above 1, 3.04, ss_cold, 2.04, cores extracted, met
   stability_delta, below 1, 0.990, ss_cold, 0.010, cores extracted, met
   tuning_loop, at most 0.01, 3.7e-7, ff_cold, 0.01, cores extracted, met
   iip3, at least -14 dBm, +1.06 dBm, ff_cold, 15.06 dB, model (fitted on cores extracted), met
   iip3_stretch, at least -8 dBm (stretch), +1.87 dBm, tt only, 9.87 dB, model (fitted on cores extracted), met
   model_gain, at most 0.7 dB, 0.093 dB, ss_hot, 0.607 dB, model against cores extracted, met
   im3_slope (project), at most 0.5 dB/dB, 0.45, ss_hot, 0.05, cores extracted, met
   power, at most 17 mW, "8.45 mW at the chosen code 8; codes 9 to 15 draw more, because tune_gm's M8 carries the vtune_n current", tt only, 8.55 mW, cores extracted, met
   comparator_offset, none (stretch), 1.11 mV sigma, "tt only, 30 samples", , schematic, measured
   detector_step, at least 0 mV (stretch), 26.62 mV, ss_hot, 26.62 mV, schematic, met
   detector_margin (goal), at least 5, 24.0, "ss_hot step, tt offset", 19.0, schematic, met
   detector_slope (project), at least 25 mV, 26.62 mV, ss_hot, 1.62 mV, schematic, met
   comparator_error (project), at most 0.67 mV sigma, 1.18 mV, "ff_cold, 30 samples", -0.51 mV, schematic, missed (open)
   comparator_bias (project), at most 0.2 mV, 0.38 mV, ff_cold, -0.18 mV, schematic, missed (open)
   held_level (project), 0.256 to 0.408 V, 0.256 to 0.407 V, "ss_hot and ss_cold, 30 samples", 0.0003 V, schematic, met
   hold_drift (project), at most 0.2 mV, 0.185 mV, ss_cold, 0.015 mV, cores extracted, met
   search_found (project), at most 0.03 dB, 0 dB, tt and ss_hot, 0.03 dB, cores extracted, met
   search_found_detuned (project), at most 0.03 dB, 0.0014 dB, "tt, gate capacitance 260 fF lower", 0.029 dB, cores extracted, met
   logic_bench, 0 failures, 0 of 800 model chips, model corners, 0, RTL with the model, met
   logic_reset, 0 unknowns, 0, Icarus reset test, 0, RTL, met
   flow_violations, 0, 0, routed once, 0, routed logic, met
   flow_setup, at least 0 ns, 0.966 ns, slow with 5 % derate, 0.966 ns, routed logic, met
   flow_hold, at least 0 ns, 0.093 ns, fast with 5 % derate, 0.093 ns, routed logic, met
   band_centre (project), at most 5 %, 1.84 %, ff_cold sample 3, 3.16 %, cores extracted, met
   beta_phase (project), at most 2 deg, 6.17 deg, ss_hot, -4.17 deg, cores extracted, missed (open)
   dac_error (project), at most 1 %, 2.67 %, ss_cold, -1.67 %, tune_gm extracted, missed (open)
   cosim_done (project), at most 700 ns, 667.4 ns, ss_hot, 32.6 ns, schematic, met
   bias_error (project), at most 5 %, 0.92 %, ff_cold, 4.08 %, schematic, met
   core_stability_k (lna_core), above 1, 1.24, ff_cold, 0.24, extracted, met
   tune_loop (tune_gm), at most 0.01, 4.0e-7, ff_cold, 0.01, extracted, met

The CI run gives the two drawn cells' own rows at tt and ff_cold only. One
``signoff sim`` run of each at every corner on the commit that added this
datasheet gave a least K of 1.27, 1.28, 1.30 and 1.24 (core bench) and a
ring ratio of 3.0e-7, 2.3e-7, 2.5e-7 and 4.0e-7 (tuneloop bench) at tt,
ss_hot, ss_cold and ff_cold, so ff_cold is the worst corner of both.

The detector margin is the least detector step over the corners divided by
the comparator offset sigma. The noise figure is taken from ``.noise`` with
the source resistor at 290 K, because ngspice has no periodic noise analysis
and its devices make no noise in a transient. Rows s21_cal, s11_cal and nf
take the worst code within 0.5 dB of the peak gain, so they hold for every
code that meets search_loss.

Calibration at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

The band centre is the frequency of least S11 at the chosen code, from a
sweep of 2.0 to 3.0 GHz in 5 MHz steps (same CI run, no mismatch).

.. csv-table::
   :header: Corner, Chosen code, AC peak code, Least-S11 code, Band centre, Gain after calibration

   tt, 8, 8, 15, 2.450 GHz (0.4 %), 13.13 dB
   ss_hot, 15, 15, 15, 2.445 GHz (0.2 %), 11.93 dB
   ss_cold, 15, 15, 15, 2.425 GHz (0.6 %), 12.89 dB
   ff_cold, 7, 8, 15, 2.475 GHz (1.4 %), 13.94 dB

Under mismatch the search chose the AC peak code or the code next to it in
all 16 samples, with at most 0.0096 dB lost, and the band centre stayed
within 1.8 % of 2.44 GHz. With the M1 gate capacitance 260 fF lower the AC
peak moves to code 3 at tt, and the search chose code 4, 0.0014 dB down,
where code 15 would lose 0.136 dB.

Linearity
~~~~~~~~~

IIP3 is judged on the real-number model, whose parameters the model bench
fits at every corner from AC runs over all 16 codes and two-tone runs at
2.40 and 2.48 GHz at codes 0, 7 and 15, at -30 and -25 dBm a tone. The model's
IIP3 is the worst over the codes whose model gain lies within 0.5 dB of its
peak, which at Q near 1 is every code. The transistor intercepts at codes 0, 7
and 15 lie 0.02 to 0.21 dB above the model's, and the IM3 slope between the
two levels is 2.55 to 3.26 dB/dB at every corner (CI run of commit 17dec26).
The upper product's slope sits below 3 at tt and the slow corners because the
detector on rfout adds a product of its own, which the 120 fF on its
square-law drain keeps small (see Design failures).

.. csv-table::
   :header: Corner, Model IIP3, "Transistor IIP3, codes 0, 7 and 15", IM3 slope, model_gain

   tt, +1.87 dBm, "+1.97, +1.95, +2.06 dBm", 2.70 to 3.00, 0.058 dB
   ss_hot, +3.15 dBm, "+3.28, +3.19, +3.35 dBm", 2.55 to 2.89, 0.093 dB
   ss_cold, +1.48 dBm, "+1.60, +1.50, +1.68 dBm", 2.76 to 3.02, 0.064 dB
   ff_cold, +1.06 dBm, "+1.12, +1.16, +1.27 dBm", 3.02 to 3.26, 0.042 dB

``make linearity`` records the two-tone intercept at every code from -40 to
-15 dBm a tone beside the model (``doc/linearity.rst``, run at tt only). The
intercept stays within 0.35 dB from -40 to -20 dBm a tone. Between -20 and
-15 dBm the IM3 slope rises to 4.0 to 4.2 dB/dB at every code, because the
output stage starts to compress, so you should not use the model's IIP3 for
tones of -15 dBm or more. The schematic record of bench twotone gives an
input 1 dB compression point of -9.4 to -7.7 dBm at code 7 over the corners.

Real-number model
~~~~~~~~~~~~~~~~~

``model/listune_model.sv`` gives S21, S11 and IIP3 at 2.44 GHz against the
code for each corner, for logic testbenches and for records too long for the
transistors. It is the small-signal circuit written as equations. The coils,
DC block, tap, winding and pad capacitance are the designed values, and the
transistor quantities (gm and its delay, the gate-source and gate shunt
admittances, the cascode transfer, the drain capacitance, beta at codes 0, 7,
8 and 15, and the gate intercept) are fitted at codes 0, 7, 8 and 15 and
judged at all 16. ``model/README.md`` gives its ports, equations and
parameters. Because the passives are fixed, a circuit whose coils differ from
the design disagrees with the model: with Ls typed as 0.06 nH in place of
0.6 nH, model_gain reads 1.78 dB at tt and 1.52 dB at ss_hot.

Calibration sequence
--------------------

After rst_n rises, a two-flop synchroniser releases the logic on one clock
edge. While reset is asserted both holds track the detector. The logic then
spends four 10 ns cycles on each code k from 0 to 15.

.. csv-table::
   :header: Cycle, Action

   settle, "code k is applied and fast is high, so the vtune bias resistors are shorted. The hold that is not the best tracks the detector, and swap routes (new, best) to the comparator."
   sample, fast is low. The tracking hold opens at the end of the cycle.
   compare, the comparator evaluates while clk is low and decision d1 is taken at the next rising edge.
   compare swapped, "swap routes (best, new), and decision d2 is taken at the next rising edge."

Code k replaces the best when k is 0, or when d1 says that the new hold is
larger and d2 agrees. swap changes only at the start of settle and of compare
swapped, never on the edge where a hold opens. After code 15 the best code
is applied and done rises on the same edge. fast stays high for one more
cycle, so vtune settles through the shorted resistors.

.. csv-table::
   :header: Event, Time after rst_n rises, Source

   first settle cycle, 2 to 3 clock cycles, synchroniser and start cycle
   done asserted, 665.4 ns at ss_hot (worst) and tt, calibrate bench (cores extracted)
   done asserted, 660 to 670 ns, logic testbench of make test releasing reset at eleven phases of the clock
   done asserted, 670 ns at the latest, logic bench (800 model chips)

The code and done stay fixed after done until rst_n is asserted again.

Calibration logic
~~~~~~~~~~~~~~~~~

The logic bench runs ``rtl/cal_fsm.sv`` in Icarus against the real-number
model on 800 chips, 200 at each model corner with fixed seeds. Each chip has
its own resonance spread (uniform within 3.3 %), comparator error (sigma
1.15 mV), latch memory of up to 0.25 mV and ripple at the holds. The analog
side moves in time: vtune moves the gain toward the applied code with a time
constant of 3.2 ns while fast is high and 3.4 ns while it is low (dac bench
at ss_cold), and the detector follows with its measured settling (10.2 to
14.3 ns to 1 %), slope (53 to 83 mV/dB) and ripple (0.07 to 0.28 mV) at
each corner. The bench writes the expected search from the calibration
sequence, runs the same models along that schedule, and checks every cycle
of code, done, fast, sample_a, sample_b and swap against it, and both held
levels at each compare cycle. It also checks that done rises within 700 ns,
that the code stays fixed after done, that the chosen code lies within
0.5 dB of the chip's model peak, and that no output is unknown. Two
chips of each corner are also released at 25 phases of the clock, down to
20 ps from a rising edge, and must repeat the same search. The Icarus reset
test asserts rst_n at 50 points of the search and releases it at 25 phases,
and counts every unknown output.

.. csv-table::
   :header: Figure, Value, Source

   failed checks, 0 of 21024, logic bench
   unknown outputs after reset, 0, Icarus reset test
   worst loss against the model peak, 0.052 dB, logic bench
   latest done, 670 ns, logic bench

``flow/run.sh`` takes cal_fsm through the kit's stock OpenROAD flow and times
the routed design with its own parasitics at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate. The SDC sets a 100 MHz
clock.

.. csv-table::
   :header: Figure, Value

   detailed-route violations, 0
   worst setup slack, 0.966 ns (slow corner)
   worst hold slack, 0.093 ns (fast corner)
   logic power, 211 uW at the fast corner and 140 uW at the slow corner

The logic power comes from the flow's report at its default activity. It is
not part of the power row, which is measured on the transistors with the logic
in d_cosim: 8.45 mW at tt for the analog blocks and the kit buffers at the
chosen code 8, more at codes 9 to 15, plus up to 0.21 mW for the logic.

Planted faults
~~~~~~~~~~~~~~

The sign-off run plants six slips in copies of the project, and each must
turn a passing check into a failing one.

.. csv-table::
   :header: Fault, Caught by, Figure under the fault (CI run of commit 17dec26)

   bias mirror drawn at the minimum length, bias_error, 26 to 65 %
   lna_core guard ring drawn without its contact row, LVS of lna_core, "10 nets in the layout against 9, three NMOS bodies on an untied substrate net"
   degeneration coil typed as 0.06 nH, model_gain, 1.51 to 2.03 dB
   a code that wins on its first decision alone, logic_bench, 2,423 failed checks
   both holds closed at the end of settle, logic_bench, 2,698 failed checks
   fast left high through sample, logic_bench, 992 failed checks

Curves
------

The curves below were drawn by ``doc/plots.py`` from the run folders of the
CI run of commit 17dec26 (sparam, noise and calibrate at each corner
without mismatch, lna_core and tune_gm extracted, the other blocks on
schematic). ``make -j2 plots`` draws the same curves from its own runs. You
need matplotlib for the script (``python3 -m pip install matplotlib``).

.. image:: plot_sparam.png

S21 and S11 at the code that the search chose at each corner, from the
sparam bench's sweep in 100 MHz steps.

.. image:: plot_gain.png

S21 at 2.44 GHz against the code at each corner, with the chosen code
marked. The gain changes by only 0.05 to 0.18 dB over the 16 codes at a corner. The search chose code 8 at tt, code 15 at ss_hot and ss_cold and code 7 at ff_cold, the AC peak code at three corners and 0.0004 dB below it at ff_cold.

.. image:: plot_s11.png

S11 at 2.44 GHz against the code at each corner, with the chosen code
marked. S11 moves by only 0.2 to 0.5 dB over the codes, because Re(Zin) near 29 ohm sets it rather than the resonance, so the codes differ little in match.

.. image:: plot_nf.png

Noise figure at 2.44 GHz against the code at each corner, from the noise
bench. The tuning path adds the least noise at codes 7 and 8, where its
current is smallest. At the codes chosen here the noise figure is 2.59 dB at tt, 3.87 dB at ss_hot, 2.73 dB at ss_cold and 2.09 dB at ff_cold, so the end code chosen at ss_hot and ss_cold costs 0.69 and 0.62 dB against the least over the codes.

.. image:: plot_calibration.png

The calibration transient at tt. The upper panel shows both held outputs,
the middle panel their difference and the lower panel the applied code.
rst_n rises at 600 ns and done at 1265.4 ns, with code 8 applied. The held
level falls by about 10 mV from code 0 to code 8 as the gain rises by
0.11 dB, and stays within about 1 mV from code 8 to code 15, where the gain
falls by 0.013 dB. The held levels of codes 1 and 2 read 1 to 2 mV above
code 0's although their gain is 0.03 to 0.05 dB higher. The drift bench,
which holds the code, shows no such step (0.04 mV at tt), so it comes with
the code changes, and the open row dac_error shows one such slow settling.

Layout
------

.. csv-table::
   :header: Cell, Area, Wiring capacitance, DRC, LVS

   lna_core, "10,058 um2", 245.8 fF, 0 errors, match
   tune_gm, "7,461 um2", 143.2 fF, 0 errors, match

.. image:: lna_core_layout.png
   :width: 45 %

.. image:: tune_gm_layout.png
   :width: 45 %

In lna_core (left) the bias diode M3 sits at the centroid of the two halves
of M1 with dummies, the cascode halves sit over them and the output path runs
up the axis. In tune_gm (right) the common-gate pair is interdigitated ABBAABBA
with end dummies. Both cores have a p+ guard ring tied to vss, and tune_gm has
an n+ ring around its PMOS. The snapshots are made by ``make
doc/lna_core_layout.png`` and ``make doc/tune_gm_layout.png``.

When you draw the transformer, the cold end of the primary must face the
gate end of the secondary, because the winding capacitance otherwise adds a
fixed beta of about +0.035.

Kit-rule margins
~~~~~~~~~~~~~~~~

``make rules`` runs ``layout/rules.py`` on both drawn GDS files and prints
the margin of two of the kit's rules from the SG13G2 layout rules. The first
is LU.b (section 7.2, latch-up), which bounds the distance from any part of
an N+ Activ area outside NWell to the nearest contacted substrate tie (p+
Activ outside NWell). The second is the space beside a wide line. A line is
wide when it is 0.3 um or wider on Metal1 (M1.e) or 0.39 um or wider on
Metal2 to Metal5 (Mn.e) with a parallel run above 1 um, when width and run
both pass 10 um (M1.f, Mn.f), and when it is 5 um wide with a run above
50 um on TopMetal2 (TM2.bR). The sign-off DRC remains the gate, and these
margins judge nothing for sign-off.

The figures below come from ``make rules`` on the GDS files that ``make``
draws from the layout scripts of this revision. A space is the least one
found beside a wide line of that rule, and "no wide line" means that the cell
draws no line that wide on that layer.

.. csv-table::
   :header: Rule, Limit, lna_core, Margin, tune_gm, Margin

   LU.b, at most 20 um to a tie, 12.37 um, 7.63 um, 13.30 um, 6.70 um
   M1.e, at least 0.22 um, 0.320 um, 0.100 um, 0.320 um, 0.100 um
   M1.f, at least 0.6 um, no wide line, , no wide line,
   M2.e, at least 0.24 um, 0.350 um, 0.110 um, 0.350 um, 0.110 um
   M2.f, at least 0.6 um, no wide line, , no wide line,
   M3.e, at least 0.24 um, 0.245 um, 0.005 um, 0.395 um, 0.155 um
   M3.f, at least 0.6 um, no wide line, , no wide line,
   M4.e, at least 0.24 um, 0.670 um, 0.430 um, 0.400 um, 0.160 um
   M4.f, at least 0.6 um, 0.670 um, 0.070 um, no wide line,
   M5.e, at least 0.24 um, 0.600 um, 0.360 um, 0.800 um, 0.560 um
   M5.f, at least 0.6 um, 2.000 um, 1.400 um, 1.600 um, 1.000 um
   TM2.bR, at least 5 um, no TopMetal2, , no TopMetal2,

Every rule is met in both cells, and the tightest margin is on Metal3 in
lna_core. Note that a region separation check of a layer against its own
wide parts, the form in which the kit's rule deck writes these rules, finds
nothing between two lines that are both wide when it is run through KLayout's
Python module. It found none of the M4.e, M5.e and M5.f spaces of lna_core
and missed the least Metal3 space of tune_gm, so the script compares the
edges of the wide parts with every edge of the layer instead. The kit's deck
itself was not run on such a case.

Open rows
---------

The items below stand in ``signoff/pending``, so no release can be cut yet.
Each is still run and printed in every sign-off run. Figures are from the CI
run of commit 17dec26 unless the item says otherwise.

.. csv-table::
   :header: Item, Kind, Reason

   beta_phase, project row, "beta lags by 6.2 degrees at ss_hot and 5.3 degrees at ss_cold against 2 degrees, while tt (1.5 degrees) and ff_cold (2.0 degrees) are met; the common-source branch of tune_gm sets it"
   dac_error, project row, "vtune is 1.5 % (tt, ff_cold) to 2.7 % (ss_cold) off its settled step at the sample instant against 1 %, because tune_gm's slow bias nodes pull the gate node for tens of nanoseconds after a code change"
   comparator_error, project row, "the comparator's whole error is 1.05 to 1.18 mV sigma over 30 samples at the four corners against 0.67 mV"
   comparator_bias, project row, "the comparator's whole error without mismatch is 0.24 mV at tt, 0.25 mV at ss_cold and 0.38 mV at ff_cold against 0.2 mV (0.17 mV at ss_hot)"
   tuning_range, plan budget, "beta runs from +0.152 at code 0 to -0.0027 at code 15 at tt and crosses zero between codes 14 and 15, against at least +-6 % of least-S11 frequency in even steps with beta through zero between codes 7 and 8"
   search_found_detuned_ss_hot, not built, "at ss_hot no gate-capacitance offset that the transient survives puts the AC peak on codes 0 to 3"
   detector_settling, plan budget, "the held output settles to 1 % in 13.9 ns at ss_hot and 12.7 ns at ss_cold against 12 ns"
   toggle_loss, plan budget, "a swap toggle moves the best hold by under 0.1 mV, but the held difference loses 3.3 to 3.9 % a toggle, so two holds 12 mV apart keep about a third of it after 30 toggles"
   detcmp_current, plan budget, the detector and comparator draw 504 uA at tt against 0.4 mA
   crossing_detector_slope, crossing, "the detector step is 17.9 mV (fast and hot at low supply) and 19.3 mV (slow transistors with fast passives) against the 25 mV of detector_slope"

The open rows do not stop the calibration from meeting function, search_loss,
search_found and band_centre at every corner and mismatch sample, but they
stay open until they are met or shown to be out of reach.
