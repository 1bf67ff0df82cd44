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

Because the input loop has a Q near 1, the gain at 2.44 GHz changes little
over the codes. The search therefore keeps the first code that no later code
beats by more than the comparator's error, and the match and noise figure at
that code depend on where the flat top of the gain lies (see Curves).

Pins
----

.. csv-table::
   :header: Pin, Direction, Function

   rfin, in, "RF input, 50 ohm, through the pad"
   rfout, out, RF output into 50 ohm
   vdd, supply, positive supply
   vss, supply, ground
   ibias, in, bias reference current into the pin
   clk, in, calibration clock
   rst_n, in, active-low reset (calibration starts when it rises)
   done, out, high once the best code is applied
   code[3:0], out, the applied tuning code

The analog top level is the subcircuit ``listune`` in
``design/listune.spice`` and the logic is ``rtl/cal_fsm.sv``. In the analog
netlist the code appears as b0 to b3, and the logic-facing nets are
sample_a, sample_b, swap, fast, dec and the buffered clock. The logic drives
the analog blocks through kit buffers (sg13g2_buf_2).

Operating conditions
--------------------

.. csv-table::
   :header: Quantity, Condition, Note

   Supply, 1.08 to 1.32 V, 1.20 V typical
   Temperature, -40 to 105 C, 27 C typical
   Bias current, 50 uA into ibias, one mirror output for each block
   Clock, 100 MHz, square wave with 100 ps edges
   Reset release, at least 380 ns after the supply and bias settle, the sign-off benches release rst_n 180 ns after a 20 ns supply ramp
   Input during calibration, a 2.44 GHz tone at -30 dBm from 50 ohm, the level at which the detector is sized
   Load, 50 ohm on rfout

The gate bias of M1 settles through its poly resistor with a time constant of
about 30 ns (8 kohm and 3.8 pF), and the detector's held level settles more
slowly. With rst_n released 180 ns after the supply ramp, as in the sign-off
benches, the holds still fall by about 3.5 mV over the first codes at tt,
against about 0.7 mV between neighbouring codes. A release 380 ns after the
ramp held code 0 steady within 0.3 mV and chose the same code with the same
gain at tt, so you should keep rst_n low for at least 380 ns after the supply
and ibias reach their levels. The drift has not been bounded at the other
corners or under mismatch.

Results
-------

Every row below is judged at the four sign-off corners unless it names its
corners. The corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 105 C, slow
passives), ss_cold (1.08 V, -40 C, slow passives) and ff_cold (1.32 V,
-40 C, fast passives). Rows with samples are also judged over four
fixed-seed mismatch samples at each corner.

The figures come from ``bash .ci/run`` in a clean clone of commit 1654410.
In the whole-circuit benches lna_core and tune_gm are simulated from their
extracted layouts (capacitance only) and the other blocks from their
schematics, which the table calls "cores extracted". The margin is the
distance from the worst figure to the limit, positive when the row is met.

.. csv-table::
   :header: Row, Limit, Worst figure, Worst corner, Margin, Netlist, Status

   function_tt, at least 10 dB, 13.12 dB, tt only, 3.12 dB, cores extracted, met
   function, at least 10 dB, 11.93 dB, ss_hot, 1.93 dB, cores extracted, met
   search_time, at most 700 ns, 665.4 ns, ss_hot sample 3, 34.6 ns, cores extracted, met
   search_loss, at most 0.5 dB, 0.127 dB, ss_hot sample 2, 0.373 dB, cores extracted, met
   s21_cal, at least 10 dB, 11.85 dB, ss_hot, 1.85 dB, cores extracted, met
   s11_cal, at most -8 dB, -10.79 dB, ss_hot, 2.79 dB, cores extracted, met
   nf, at most 4.5 dB, 3.82 dB, ss_hot, 0.68 dB, cores extracted, met
   nf_stretch, at most 3.0 dB (stretch), 3.26 dB, tt only, -0.26 dB, cores extracted, missed (gates nothing)
   stability_k, above 1, 2.61, ss_cold, 1.61, cores extracted, met
   stability_delta, below 1, 0.991, ss_cold, 0.009, cores extracted, met
   tuning_loop, at most 0.01, 4.0e-7, ff_cold, 0.01, cores extracted, met
   iip3, at least -14 dBm, +1.30 dBm, ff_cold, 15.30 dB, model (fitted on cores extracted), met
   iip3_stretch, at least -8 dBm (stretch), +2.60 dBm, tt only, 10.60 dB, model (fitted on cores extracted), met
   model_gain, at most 0.7 dB, 0.090 dB, ss_hot, 0.610 dB, model against cores extracted, met
   im3_slope (project), at most 0.5 dB/dB, 0.17, ss_hot, 0.33, cores extracted, met
   power, at most 17 mW, 9.26 mW, tt only, 7.74 mW, cores extracted, met
   comparator_offset, none (stretch), 1.33 mV sigma, "tt only, 30 samples", , schematic, measured
   detector_step, at least 0 mV (stretch), 8.03 mV, ss_hot, 8.03 mV, schematic, met
   detector_margin (goal), at least 5, 6.0, "ss_hot step, tt offset", 1.0, schematic, met
   logic_bench, 0 failures, 0 of 800 model chips, model corners, 0, RTL with the model, met
   logic_reset, 0 unknowns, 0, Icarus reset test, 0, RTL, met
   flow_violations, 0, 0, routed once, 0, routed logic, met
   flow_setup, at least 0 ns, 0.966 ns, slow with 5 % derate, 0.966 ns, routed logic, met
   flow_hold, at least 0 ns, 0.093 ns, fast with 5 % derate, 0.093 ns, routed logic, met
   band_centre (project), at most 5 %, 3.28 %, ss_hot sample 2, 1.72 %, cores extracted, met
   beta_phase (project), at most 2 deg, 7.06 deg, ss_hot, -5.06 deg, cores extracted, missed (open)
   dac_error (project), at most 1 %, 50.5 %, ss_cold, -49.5 %, schematic, missed (open)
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

   tt, 14, 8, 15, 2.480 GHz (1.6 %), 13.12 dB
   ss_hot, 15, 15, 15, 2.445 GHz (0.2 %), 11.93 dB
   ss_cold, 15, 15, 15, 2.425 GHz (0.6 %), 12.88 dB
   ff_cold, 7, 8, 15, 2.475 GHz (1.4 %), 13.95 dB

Under mismatch the codes chosen at tt were 3, 4, 4 and 7, and the band centre
stayed within 3.3 % of 2.44 GHz at every corner and sample.

Linearity
~~~~~~~~~

IIP3 is judged on the real-number model, whose parameters the model bench
fits at every corner from AC runs over all 16 codes and two-tone runs at
2.40 and 2.48 GHz at codes 0, 7 and 15, at -30 and -25 dBm a tone. The model's
IIP3 is the worst over the codes whose model gain lies within 0.5 dB of its
peak, which at Q near 1 is every code. The transistor intercepts at codes 0, 7
and 15 lie 0.06 to 0.35 dB above the model's, and the IM3 slope between the
two levels is 2.83 to 3.13 dB/dB at every corner.

.. csv-table::
   :header: Corner, Model IIP3, "Transistor IIP3, codes 0, 7 and 15", IM3 slope, model_gain

   tt, +2.60 dBm, "+2.70, +2.69, +2.84 dBm", 2.88 to 2.96, 0.055 dB
   ss_hot, +4.10 dBm, "+4.23, +4.17, +4.39 dBm", 2.83 to 2.89, 0.090 dB
   ss_cold, +1.80 dBm, "+1.92, +1.91, +2.15 dBm", 2.84 to 2.94, 0.062 dB
   ff_cold, +1.30 dBm, "+1.36, +1.40, +1.54 dBm", 3.02 to 3.13, 0.029 dB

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
its own resonance spread (uniform within 3.3 %, the widest band-centre
distance of the sign-off run), comparator offset (sigma 1.33 mV), latch
memory of up to 0.25 mV, detector slope (11.26 mV for 0.5 dB at tt and the
least measured, 8.03 mV, at the other corners) and ripple at the holds. For
every chip the bench checks that the final code is the one that the
two-decision rule gives for the same held levels, that done rises within
700 ns, that the code stays fixed after done, that the chosen code lies
within 0.5 dB of the chip's model peak, and that no output is unknown. Two
chips of each corner are also released at 25 phases of the clock, down to
20 ps from a rising edge, and must repeat the same search. The Icarus reset
test asserts rst_n at 50 points of the search and releases it at 25 phases,
and counts every unknown output.

.. csv-table::
   :header: Figure, Value, Source

   failed checks, 0, logic bench
   unknown outputs after reset, 0, Icarus reset test
   worst loss against the model peak, 0.103 dB (ss_cold), logic bench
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
in d_cosim, so the total at tt is about 9.26 mW for the analog blocks and the
kit buffers plus up to 0.21 mW for the logic.

Planted faults
~~~~~~~~~~~~~~

The sign-off run plants four slips in copies of the project, and each must
turn a passing check into a failing one.

.. csv-table::
   :header: Fault, Caught by, Figure under the fault (CI run of commit 1654410)

   bias mirror drawn at the minimum length, bias_error, 26 to 65 %
   lna_core guard ring drawn without its contact row, LVS of lna_core, "10 nets in the layout against 9, three NMOS bodies on an untied substrate net"
   degeneration coil typed as 0.06 nH, model_gain, 1.52 to 2.04 dB
   a code that wins on its first decision alone, logic_bench, 495 failed checks

Curves
------

The curves below were drawn by ``doc/plots.py`` through ``make -j2 plots``,
which runs the sparam, noise and calibrate benches once at each corner
through signoff without mismatch (lna_core and tune_gm extracted, the other
blocks on schematic) and reads the data files that each run leaves in
``build/plots/``. They are records outside CI, drawn on the commit that added
this datasheet, and their chosen codes and done times equal those of the CI
run above. The twelve runs took 1,457 processor seconds and 13 minutes on two
cores. You need matplotlib for the script (``python3 -m pip install
matplotlib``).

.. image:: plot_sparam.png

S21 and S11 at the code that the search chose at each corner, from the
sparam bench's sweep in 100 MHz steps. S11 stays below -10 dB from 2.3 GHz
to at least 2.6 GHz at every corner, and S21 peaks at 12.1 dB (ss_hot) to
14.1 dB (ff_cold) within one step of 2.44 GHz.

.. image:: plot_gain.png

S21 at 2.44 GHz against the code at each corner, with the chosen code
marked. The gain changes by only 0.05 to 0.19 dB over the 16 codes at a
corner, so the search may end on any code near the flat top. It chose code 14 at tt,
code 15 at ss_hot and ss_cold and code 7 at ff_cold, each within 0.005 dB of
the best code of the sweep.

.. image:: plot_nf.png

Noise figure at 2.44 GHz against the code at each corner, from the noise
bench. The tuning path adds the least noise at codes 7 and 8, where its
current is smallest. At the codes chosen here the noise figure is 3.18 dB at
tt, 3.82 dB at ss_hot, 2.69 dB at ss_cold and 2.08 dB at ff_cold, so the end
codes chosen at tt, ss_hot and ss_cold cost about 0.6 dB against the least
over the codes.

.. image:: plot_calibration.png

The calibration transient at tt. The upper panel shows both held outputs,
the middle panel their difference and the lower panel the applied code.
rst_n rises at 200 ns and done at 865.5 ns, with code 14 applied. The held
level is still falling from the power-up transient during the first codes,
by about 3.5 mV against about 0.7 mV between neighbouring codes (11.3 mV for
0.5 dB at tt). A run with rst_n at 400 ns chose the same code (see Operating
conditions).

Layout
------

.. csv-table::
   :header: Cell, Area, Wiring capacitance, DRC, LVS

   lna_core, "10,058 um2", 245.8 fF, 0 errors, match
   tune_gm, "7,461 um2", 146.9 fF, 0 errors, match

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
Each is still run and printed in every sign-off run.

.. csv-table::
   :header: Item, Kind, Reason

   beta_phase, project row, "beta lags by 7.1 degrees at ss_hot and 5.6 degrees at ss_cold against 2 degrees, while tt (1.2 degrees) and ff_cold (1.4 degrees) are met"
   dac_error, project row, "the charge of the vtune switches leaves vtune 4.9 % (tt) to 50.5 % (ss_cold) off its settled step at the sample instant, against 1 %"
   tuning_range, plan budget, "beta runs from +0.15 at code 0 to -0.014 at code 15 at tt, against +-0.2 with its zero between codes 7 and 8, because a stronger common-source device would raise the noise figure at code 15 above 4.5 dB at ss_hot"
   detector_step_budget, plan budget, "the held step for 0.5 dB at ss_hot is 8.0 mV against the planned 25 mV, because the held level at ss_cold bounds the detector gain"
   comparator_error, plan budget, "the comparator error sigma at tt (offset and memory) is 1.33 mV against the planned 0.7 mV"
   detector_ripple, plan budget, "the ripple at the hold is 0.32 mV at tt, 0.59 mV at ss_hot and 0.97 mV at ss_cold against 0.2 mV"
   detector_settling, plan budget, the held output settles in 18.9 to 19.3 ns against 12 ns
   toggle_loss, plan budget, "the held difference loses about 3.6 % at each swap toggle, so two holds 12 mV apart keep about a third of it after 30 toggles against 0.5 mV lost in 600 ns"
   detcmp_current, plan budget, the detector and comparator draw 0.45 to 0.55 mA against 0.4 mA
   crossing_detector_margin, crossing, "the detector step falls to 6.3 mV (fast and hot at low supply) and 6.1 mV (slow transistors with fast passives), so the detector margin would be 4.6 to 4.8 against 5"
   release_settling, start-up, "the holds still fall by about 3.5 mV over the first codes after a release 180 ns after the supply ramp at tt, and the drift has not been bounded at the other corners or under mismatch"

The open rows do not stop the calibration from meeting function, search_loss
and band_centre at every corner and mismatch sample, but they stay open until
they are met or shown to be out of reach.
