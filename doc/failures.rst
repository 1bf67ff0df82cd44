Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause
and the fix. Figures are from schematic runs at tt (1.20 V, 27 C) unless the
entry names another corner. An entry marked open is not fixed yet and its row
or figure stands in ``signoff/pending``.

LNA core
--------

Capacitive input at 2.44 GHz
   A 200 um M1 with Ls = 0.4 nH gave Zin = 35 - j109 ohm at 2.4 GHz, so the
   input resonated far above the band. The gate needs about 850 fF behind the
   3 pF DC block to resonate 6 nH plus Ls. Fix: M1 of 440 um (44 fingers of
   10 um) with Ls = 0.45 nH, which gives Re(Zin) near 40 ohm with the sense
   capacitor of the tuning transconductor on the gate.

Bias mirror gave 8 mA
   A 90:1 mirror built from one narrow diode finger against 10 um M1 fingers
   set 8.1 mA in M1 instead of 4.5 mA, because narrow and wide fingers differ
   and M1 sits at a lower drain voltage. Fix: a 6.1 um diode (72:1), which
   sets 4.2 mA. The ratio still depends on finger width and must be checked
   at every corner.

Output tank below the band
   With 750 fF of tank capacitance S21 peaked at 2.36 GHz. Fix: 650 fF
   (20.9 um MIM), which puts the peak at 2.44 GHz.

Cascode out of saturation at -25 dBm a tone
   With two tones at -25 dBm the drain swung from 0.55 to 1.84 V and M2
   left saturation, so IM3 rose 37 dB for 5 dB of input. A first two-tone
   record read 6 dB low, because each tone source was given half the EMF of
   its level. Fix: M2 at 220 um (a higher Vgs lifts the drain's saturation
   edge a little and halves the casc capacitance), the tank at 16.8 um and
   the tap at 25.6 um, so the drain sees about 160 ohm. The gain fell by
   1.3 dB at tt, and the least cascode Vds margin at -25 dBm a tone is now
   0.15 to 0.22 V over the corners (bench twotone, schematic).

Input loop off centre after extraction
   The first whole-circuit runs with the extracted lna_core put the
   least-S11 frequency of codes 7 and 8 near 2.31 GHz and the input
   resistance near 28 ohm, because the gate, sense, src and casc nets gained
   far more capacitance than the schematic estimates. Raising Ls to 0.7 nH
   lifted Re(Zin) only to 31 ohm, since the sense path and the wiring load
   the gate, and cost 0.3 dB of gain. Fix: L2 of 5.6 nH and Ls of 0.6 nH,
   which give codes 7 and 8 at 2.445 to 2.455 GHz at tt (2.39 to 2.50 GHz
   over the corners) and S11 of -11.4 dB.

Tuning transconductor
---------------------

Common-gate bias noise
   The common-gate gate bias came from a replica diode with no bypass, and its
   noise reached the primary through the common-gate device. NF was 3.86 dB
   at code 0 and 4.39 dB at code 15. Fix: a 2 pF MIM on the gate bias, which
   brought NF to 2.89 dB and 3.35 dB.

Positive range saturated by code 4
   The level shift (4 times the DAC current into 10 kohm) moved the steering
   pair fully over by 7 uA, so codes 0 to 4 gave the same beta, while the
   common-source path at 27 um reached beta = 0.43 at code 15. Fix: 4.7 kohm,
   the steering reference at 0.875 vdd, and the common-source device at 15 um,
   then 30 um once the transformer model carried its winding capacitance.

Phase of beta (open)
   beta lags the real axis by 24 degrees at code 0 and by 38 degrees at
   code 15 (plan budget 5 degrees), so the gain tilts by 1 dB over the codes
   and peaks at code 15 instead of at the least-S11 code. Three attempts did
   not move it by more than 6 degrees: sink resistor 800 to 600 ohm, sense
   capacitor 250 to 200 fF, coupling capacitor 300 to 600 fF. Doubling the
   common-gate current (80 um, 400 uA) improved the positive side to -19
   degrees but cut the negative range from 0.18 to 0.07. By hand estimate the
   lag comes from the common-gate source pole, near 2.5 GHz (about 4 mS into
   260 fF) instead of 6 to 10 GHz, and the sink resistor leaves too little
   headroom for a larger current at 1.08 V.

   Further attempts, each a SPICE copy of tune_gm run at tt over codes 0, 3,
   7, 8, 12 and 15 with the sparam and noise benches' sources (schematic):

   - A transistor sink (80 um, 1 mA) with the common-gate device at 60 um.
     The sink sat at 0.14 V against a saturation voltage of 0.18 V, and the
     bias cell's reference noise, mirrored 26 times into the sink, was
     53 % of the output noise (NF 5.7 dB at code 0, 7.0 dB at code 15).
     With the sink gate filtered (40 kohm, 2 pF) and the source raised to
     0.21 V, NF was still 4.1 to 5.2 dB: the sink's own gm (11 mS) equals the
     common-gate gm, and both noises reach the gate through the sense
     capacitor. At the same headroom a resistor carries the same current
     with half the noise current, so the sink stays a resistor.
   - A poly sink of 140 ohm at 1.24 to 1.5 mA (80 um common-gate device,
     replica and sink resistors in a 30:1 ratio). The positive codes came
     within 3 to 6 degrees (pole near 6 GHz) and NF fell to 2.4 to 2.7 dB
     at codes 0 to 8, but at ss_cold the common-gate drain sat 0.09 V above
     its source against a saturation voltage of 0.16 V.
   - Linear steering from the DAC currents (two diodes in the ratio of the
     steering pair, fed with 4 I_p and a fixed current less 4 I_p). The
     short-channel mirrors (L = 0.13 um) and the drain-voltage difference
     between the diodes and the pair gave 8.6 uA for 4 uA, so code 7 still
     steered a quarter of the current into the primary. The diode gates sat
     at 1.03 V at tt, which leaves no headroom for their feeds at 1.08 V.
   - The common-source path. Driven from the common-gate source, whose
     impedance is now 1/(21 mS), M8 needs about 15 mS for beta = -0.2 and
     put 29 to 42 % of the output noise into the primary at code 15 (NF
     4.4 dB at tt). Its output conductance, which the 45 ohm induced in the
     primary drives, gave -0.05j in beta; a cascode turned this into +0.03j.
     The capacitance on the primary node (steering and common-source
     drains, winding capacitance) adds a real beta of about +0.07 at the
     centre codes, so the zero crossing moved to code 12.

   - The transformer model alone, with no tuning devices, gave beta =
     0.051 + 0.012j at code 8, because the winding capacitance tied the
     swinging primary end to the gate end of the secondary. With the
     cold end of the primary facing the gate end the real part fell to
     0.016. The quadrature part (from the 50 ohm source through the winding
     capacitance) is cancelled by a 4 kohm poly resistor from pri to vdd; a
     high-resistance poly there moved by 5 degrees between tt and ss_cold.
   - A cascode on the primary-side common-gate device did not remove its
     lag (code 0 went from -0.021j to -0.025j), and a resistor and
     capacitor from pri into the common-gate source, meant to add lead,
     added a quadrature offset of -0.02j to -0.03j at every code instead.

   Fix, partial: the common-gate device is split into a pair on one source
   (M1A into the primary, M1B into vdd, 1.4 mA in all through a 180 ohm
   poly resistor), and the pair's gates come from two diodes fed with the
   DAC current and its complement to 64 uA, so the split follows the code
   without a steering device in the stack. M8 is cascoded. beta_phase is
   now 3.3 degrees at tt, 2.8 at ss_hot, 4.5 at ss_cold and 5.5 at ff_cold
   (bench sparam, schematic), against 2 degrees (open). The negative side
   stays weak: M8 needs about 13 mS from a drive of 15 ohm times i2 for
   beta = -0.2, which would take 1.3 mA and raise NF at code 15 above
   4.5 dB at ss_hot, so beta runs from +0.15 at code 0 only to -0.014 at
   code 15 (tt), and crosses zero near code 13 (open).

PMOS sign stage with the primary on vss (not taken)
   With the primary's cold end on vss, the sign stage was tried in PMOS: a
   source resistor from vdd, a PMOS common-gate device, a PMOS steering pair
   into the primary and to vss, and a PMOS common-source device from vdd into
   the primary, its gate AC-coupled from the common-gate source. Figures are
   from SPICE copies of the sparam and noise decks with the extracted
   lna_core.

   The stack does not fit 1.08 V in PMOS either. At ss_cold the steering
   device needs 0.73 V from source to gate at 0.6 mA, so with its gate at
   0.09 V the common-gate device kept 0.09 V across it against a saturation
   voltage of 0.20 V. Codes 0 to 5 lagged by 7 to 12 degrees at tt, and by up
   to 16 degrees with a 100 um common-gate device.
   When the steering pair is itself the common-gate stage (both sources on
   the sense node, each gate one resistor drop above a replica gate), the
   pair keeps 0.84 V across it at ss_cold. With 3.7 pF on each steering gate
   and no standing current on the primary, codes 0 to 7 came within
   5.4 degrees at tt, 8.3 at ss_hot, 7.5 at ss_cold and 4.4 at ff_cold, with
   NF 2.24 dB at code 7 and 3.47 dB at code 0 at tt. Most of the remaining
   lag is the output conductance of the devices on the primary, because the
   primary node carries about j58 ohm times the gate current, so 0.5 mS adds
   about -0.03j to beta. A cascode on the steering device lagged 3 degrees
   more through its own node.

   The negative sign failed on noise. The in-phase voltage at the sense node
   is bounded by the real part of the gate impedance (18 ohm with the
   extracted core), so the common-source device needs 11 to 16 mS for
   beta = -0.2. It must also cancel the +0.04 to +0.11 that the winding
   capacitance and the drain capacitance put on the primary at the centre
   codes. A 48 um device reached only -0.02 at code 15, where NF was 5.12 dB
   at tt and 5.59 dB at ss_hot. A standing current in it, to bring the zero
   crossing between codes 7 and 8, raised NF at code 7 from 2.24 to 3.07 dB.
   A positive-only range (L2 at 5.41 nH, 380 fF sense capacitor) gave beta
   from 0.08 to 0.31 and NF up to 4.04 dB at tt, so it was not taken either.

Tuning DAC
----------

Code settling (open)
   No vtune gate node settled to 1 % of a code step within the 40 ns of one
   code at any corner. The diode loads are 8 to 40 kohm at 1 to 15 uA, the
   fast switch injects about 1.4 mV when it opens, and the code 7 to 8 step
   must charge the new output from 1 uA. The gate node of the positive path
   was cut from 0.5 pF to 0.1 pF. The whole-circuit search is judged with
   this settling by the row search_loss.

   The dac bench now loads the DAC with tune_gm and reads each gate node at
   the sample instant (20 ns after the code changes). With the first cut the
   worst error was 364 % of the settled step at tt, at code 9, because the
   code 7 to 8 step charged vtune_n from 0 V with 1 uA. Each side now keeps
   its half step (a permanent unit source in place of the pull-down), so
   the off side stays at its half-step level, and every current is four
   times larger. That gave 15 to 23 % at every step. With the fast switch
   held closed the error was under 0.3 % at every step, so the rest was the
   switch's charge on the gate nodes. Half-size dummy switches driven by
   fast inverted brought it to 2.4 % at tt, 2.6 % at ff_cold, 11.0 % at
   ss_hot and 49 % at ss_cold (code 14 to 15). With the split common-gate
   pair as the load it is 4.9 % at tt (code 15 to 0), 6.5 % at ff_cold,
   11.2 % at ss_hot and 45.9 % at ss_cold, where every step of vtune_n
   reads about 45 % of its settled step at the sample instant, against 1 %
   (row dac_error, open). There vtune_n sits at 0.64 V, so the NMOS fast
   switch (gate at 1.08 V) barely conducts. A PMOS beside each switch,
   driven by fast inverted, gave 28 % at ss_cold but 15 % at tt (7 % without
   the dummies), so it was not kept.

   The ss_cold error is not the switch's charge. With fast held high,
   vtune_n's gate node still read 31 to 50 % of its step at the sample
   instant, because the NMOS switch (gate at 1.08 V, source near 0.6 V)
   hardly conducts there, so the node settles through the feed resistor
   alone: 57.8 kohm at -40 C with slow resistors, a 29 ns time constant.
   Fix: feed resistors R5 and R7 of 4.2 kohm (rhigh, 0.5 by 1.2 um, about
   6 kohm at ss_cold), which settle in about 3.4 ns without the switch. The
   dac bench then gives 1.52 % at tt, 1.93 % at ss_hot, 2.67 % at ss_cold
   and 1.51 % at ff_cold (one run at each corner), and the noise bench
   gives NF at code 15 of 3.335 dB at tt against 3.255 dB with 40 kohm, and
   3.872 dB at ss_hot against 3.820 dB. Resistors of 10 and 2.1 kohm gave
   7.2 and 1.79 % at ss_cold, the second at twice the noise of 4.2 kohm.

   What is left is not the feed network either. After a code change the
   common-gate gate nodes stp and stn (2 pF each, fed by a few uA) and the
   mirror node pa of tune_gm keep moving for tens of nanoseconds, and C6
   and the gate-drain capacitance of M8 carry that drift into gate_n as
   30 to 40 nA. At tt the code 7 to 8 step of gate_n (15.3 mV) reads
   0.24 mV short at the sample instant, 0.13 mV of it across R7 and about
   0.1 mV on vtune_n itself, so no feed resistor meets 1 % and the fix lies
   in tune_gm's bias network (row dac_error, open).

Full scale spreads over corners
   The full scale is 13.7 uA at ss_cold and 16.1 uA at ff_cold against 15 uA
   at tt, because the NMOS reference mirror drain sits far above its diode.
   A cascode there would fix it.

Reference mirror 13 % high
   A 1:5 mirror at L = 1 um read 13 % high at tt. Fix: L = 2 um and the width
   trimmed to 3.75 um.

Bias
----

Simple mirrors 15 % high at ff_cold
   The drain-voltage difference between the diode and each output set 15 %
   more current at ff_cold. A self-cascode reached -4.6 %. Fix: cascodes whose
   gates sit one 2.6 kohm resistor drop from the bottom gates, within 0.9 %
   at every corner.

Calibration logic
-----------------

Clock edges counted twice in d_cosim
   The band between the adc_bridge thresholds passes an unknown, and Icarus
   takes 0 to x to 1 on clk as two rising edges. Fix: both thresholds at
   vdd/2.

Latch check missed a loop
   Yosys with read_slang turns an incomplete always_comb into a loop, not a
   latch. Fix: ``check -assert`` in the synthesis test.

Best code applied with the vtune filters in
   After code 15 the best code was applied with fast low, so vtune settled
   through 40 kohm (4.2 kohm since). Fix: fast is high for the first cycle
   after done.

Stale hold and an unsynchronised reset release
   Every flop left reset asynchronously, and both holds were open only after
   the first clock edge, so they sat at 68 mV at release against about
   405 mV tracked. A release inside the recovery window could commit code 0
   on the untracked hold, which no later code beats (1.05 dB lost at tt in
   the review of the first cut). Fix: a two-flop synchroniser releases every
   flop on one edge, and both holds track while reset is asserted. The
   testbench releases reset at eleven points of the clock period, from 50 ps
   after a rising edge to 50 ps before the next, and done rises 660 to
   670 ns after the release.

Band centre at code 15
   The calibrate run at tt (schematic, no mismatch) chose code 15, the AC
   peak, whose least S11 lies at 2.62 GHz, 7.38 % from 2.44 GHz against the
   5 % of the band_centre row. The least-S11 code at 2.44 GHz is code 0.
   The gain followed the phase of beta rather than the resonance, so the
   logic could not mend it. Fix: the split common-gate pair of tune_gm (see
   Phase of beta) and the input loop centred on the extracted core. The
   band centre is now within 3.3 % at every corner and mismatch sample.

Reset test blind to a missing reset value
   The first version of the logic bench's reset test clocked cal_fsm for
   three edges before it asserted rst_n. In a scratch copy whose reset branch
   left out fast, those edges had already written a 0 into the flop, so the
   test saw no unknown output. Fix: rst_n is asserted from power-up, before
   the first rising edge. The same copy then gave 16 unknown outputs.

Model corner not passed to the model
   Icarus 13 stops with "Unable to bind variable" when a module parameter is
   passed on to a parameter declared as string, and accepts only a literal
   there. Fix: the logic bench's corner_model wrapper instantiates
   listune_model with a literal CORNER for each of the four corners.

Logic bench blind to the schedule
   The logic bench's detector answered at once and its expected search
   copied the design's own decision, so two wrong designs passed it with 0
   of 15,072 checks failed: both holds closed at the end of settle, and
   fast left high through sample. Only the testbench of make test caught
   them. Fix: the bench moves vtune with a first-order time constant (3.2 ns
   while fast is high, 3.4 ns while it is low, dac bench at ss_cold) and the
   detector with its measured settling and ripple, writes its expected search
   from the calibration sequence, and checks every cycle of the schedule. Both
   wrong designs are planted faults now, and fail 2,698 and 992 of 21,024
   checks (logic bench on a patched copy of rtl/cal_fsm.sv). With the 4.2 kohm feed
   vtune settles almost as fast with fast low, so the second fault is caught
   by the schedule check, and only in a few searches by the held levels.

Detector and comparator
-----------------------

Follower after the swap lost the held difference
   Even 12 fF of follower input after the swap pair (1/80 of a hold) shared
   charge at every swap toggle, and 30 toggles in 600 ns lost about 36 % of
   the held difference. Fix at the time: one follower per hold, ahead of the
   swap. That left the follower offset outside the two-decision check (in one
   mismatch sample -1.35 mV stayed uncancelled), so the followers went back
   after the swap, on 2 pF holds (see Swap charge on 1 pF holds).

Detector settling tail
   The cascode Cgs, the drain swing of the cancellation source and the
   follower's kick through ib coupled into the gate-bias replica and left a
   tail of about 10 ns. Fix: a separate cascode replica, a vss-gated cascode
   on the cancellation source, a separate bias tree for the follower, and the
   replica at 20 uA with a small capacitor.

Detector saturated at ss_cold
   The rhigh load (-2300 ppm/K) saturated the detector at ss_cold. Fix: an
   rppd load.

Comparator offset of 5.5 mV
   A StrongARM with a large input pair kicked back through mismatched switch
   resistance. Fix: two resistively loaded preamplifiers ahead of a small
   StrongARM pair, 1.34 mV sigma over 30 samples at tt.

Hysteresis of a few millivolts
   The NAND latch loaded the StrongARM outputs differently with the stored
   state. Fix: matched inverters and a NOR latch.

Clock-synchronous wander in the detector bench
   A 0.3 mV wander was numerical rectification of the tone with 10 to 20 ps
   steps. Fix: the detector bench caps the step at 5 ps while the holds
   track. Its 590 ns droop run, where both holds stay open, takes 20 ps
   steps: at tt it read 0.0011 mV against 0.0010 mV at 5 ps (schematic,
   detector bench), in 146 s against 249 s for the whole bench.

Detector ripple above budget
   The ripple at the holds was 0.27 mV peak to peak at tt and 0.51 mV at
   ff_cold against 0.2 mV. A 35 fF MIM on vn (2 ns with the load) and 2 pF
   holds brought it to 0.05 mV at tt and 0.12 mV at ff_cold, but it is still
   0.26 mV at ss_hot and 0.27 mV at ss_cold (detector bench, schematic, one
   run at each corner). With the 80 kohm load it was 0.32 mV at tt, 0.59 mV at
   ss_hot, 0.97 mV at ss_cold and 0.21 mV at ff_cold (CI run). The detector
   whose level is zeroed in reset (below) gives 0.141, 0.068, 0.116 and
   0.279 mV (detector bench, schematic, one run at each corner), so ff_cold
   was still over 0.2 mV. The 35 fF on vn was left out for settling speed.
   Fix: 120 fF in place of 30 fF on the square-law drain nd (see Detector
   spoiled the output's IM3 slope at ss_cold), which gives 0.099, 0.048,
   0.082 and 0.192 mV.

Detector step below 25 mV at ss_hot
   The step for 0.5 dB must reach 25 mV at every corner, but the same
   detector gives about twice the step at ss_cold that it gives at ss_hot
   for the same tone (weak to moderate inversion, so the square-law gain
   falls with temperature), and the held level at ss_cold must stay above
   about 0.12 V for the comparator followers. Attempts, each read from the
   first 70 ns of the detector bench with a 53 mV tone (ss_hot, ss_cold,
   ff_cold):

   - 50 kOhm rppd, 15 of 20 uA cancelled (first cut): 10.9, 22.6, 18.4 mV.
   - A PMOS load of 2/4 um in triode, gate at vss, whose resistance rises
     with temperature: 16.5, 21.4, 10.7 mV. The load falls at 1.32 V, so
     ff_cold lost what ss_hot gained.
   - 10 kOhm rppd in series with that PMOS, 17.5 of 20 uA cancelled:
     18.2, 36.3, 15.9 mV.
   - 20 kOhm rppd with a 3/4 um PMOS: 32.0, 89.5, 18.1 mV, but the held
     level at ss_cold fell to 0.02 to 0.11 V, where the comparator can't
     work, and the gain near the triode edge was steep.
   - 65 kOhm rppd, 17.5 of 20 uA cancelled by a mirror of the replica
     current, a wider follower (with a 60 mV tone): 17.1, 35.6, 29.9 mV,
     with the ss_cold held level at 0.13 to 0.16 V. This is the drawn
     sizing. With the 120 uA follower sink, the whole detector bench reads
     12.5, 26.7 and 22.8 mV at 53 mV (17.6 mV at tt), and 16.0 to 33.1 mV
     at 60 mV, with the ss_cold held level at 0.12 V.

   Reaching 25 mV at ss_hot within the ss_cold headroom needs a square-law
   gain that varies much less with temperature (a bias current that rises
   with temperature) or a wider comparator input range.

   A replica that subtracts only the DC level without a tone cannot meet
   25 mV at both ends of 11 to 17 dB of S21 either. The detected current
   grows fourfold over 6 dB, so a load that gives 25 mV a 0.5 dB step at
   35.5 mV would move the held level by about 650 mV at 70.8 mV, and the
   square-law pair's own mismatch (about 1.3 uA sigma at 30 uA) would spread
   the held level by about 100 mV sigma through that load. Fix: the level is
   zeroed in reset (next entry).

Detector level zeroed in reset
   While reset is asserted both holds track, and sample_a and sample_b are
   both high only then. In that state an amplifier compares the load node
   with a reference matched to the load (3.5 uA into R3, matched to R2) and
   sets a PMOS trim source at the square-law drain, whose gate is then held
   on a 1 pF MIM. The zeroing removes the replica, cancellation and follower
   mismatch and the tone's own detected current, so the held level starts
   at one place for any gain and seed. The steps on the way:

   - The trim gate tied to the follower output in reset set the level at
     vdd less the trim's Vsg, and the trim current followed the tone from 3
     to 26 uA, so the level fell 230 to 360 mV at 70.8 mV (0 V at ss_cold).
     Fix: the amplifier against a reference.
   - A cascode at 2.5 uA over the 0.13 um square-law device lost about half
     of the signal current into its output resistance (13.6 mV at ss_hot).
     Fix: a gain-boosted cascode (26.2 mV).
   - A 1/4 um amplifier input added about 30 fF on the load node and slowed
     it to 4.5 ns. Fix: a 0.5/1 um pair.
   - The trim placed at the replica (an NMOS that steals replica current)
     slewed and rang for over 200 ns at ss_cold with 70.8 mV, with three
     compensations. Not used.
   - A 4 uA amplifier tail slewed at about 2.4 mV/ns, and 6 of 30 mismatch
     samples at ss_cold and 3 of 30 at ss_hot ended between 0.003 and 0.3 V
     (held bench). Fix: a 12 uA tail.
   - The level sat at 0.425 to 0.499 V at ss_hot, above the comparator's
     range there. Fix: 3.5 uA into R3.

   The detector bench then gives a step of 28.8, 26.6, 42.3 and 30.6 mV for
   0.5 dB at tt, ss_hot, ss_cold and ff_cold, the lesser of S21 at 11 and
   17 dB (schematic, one run at each corner). At ss_cold hold B sits at
   0.161 V after the step at 70.8 mV, so a code more than about 0.5 dB
   better than code 0, whose level is zeroed, would reach the follower
   sink's floor there.

Detector spoiled the output's IM3 slope at ss_cold
   With 30 fF on the square-law drain nd, chosen to settle fast, the model
   bench's two-tone runs at ss_cold read an IM3 slope of 2.17 to 2.30 dB/dB
   for the upper product between -30 and -25 dBm a tone, against 3 (row
   im3_slope 0.83 off, limit 0.5), and an IIP3 of +0.54 dBm against
   +1.80 dBm with the first detector. ff_cold read 0.48 off. Fix: 120 fF on
   nd, which gave 0.24 off and +1.48 dBm at ss_cold, and at ss_hot a step of
   26.6 mV, a ripple of 0.048 mV and 13.9 ns of settling against 26.6 mV,
   0.068 mV and 14.3 ns with 30 fF (model and detector benches, one run
   each). A smaller coupling capacitor as well (about 180 fF) gave 0.16 off
   but a step of 24.0 mV at ss_hot, under 25 mV.

Slow followers after the swap
   With the followers after the swap, a PMOS follower of 20/2 um at 20 uA
   (W/L of 10, strong inversion, gm near 0.15 mS) into the first preamplifier
   pair settled with a time constant of about 3 ns. A 5 mV step on a hold
   5 ns before the strobe was then still 0.7 mV short at the decision, and
   the offset bench read -0.68 to -1.26 mV at tt without mismatch. Doubling
   the follower current helped little (0.66 against 0.70 mV left), while a
   500 fF capacitor in place of the pair settled as slowly and a 50 fF one
   settled fast, so the follower's gm was the limit. Fix: 80/0.5 um
   followers (W/L of 160, near weak inversion) at 40 uA, which left 0.01 mV.

Switch step on the tracking hold
   Opening the 6 um sample switch stepped the tracking hold by about 5.3 mV,
   5 ns before the strobe of the first decision, and every offset reading
   carried part of that step (-0.44 mV at tt without mismatch). Fix: a
   half-size dummy on each hold, driven from its own inverter. The offset
   bench then read -0.02 to +0.01 mV without mismatch in all four cases.

Latch state carried between decisions
   The StrongARM left x and y floating while clk was high, so each decision
   started from the state of the one before. Fix: x and y are reset, and outp
   and outn equalised, while clk is high. With the fixes above, a decision
   3 mV to either side just before moved the threshold by under 0.03 mV at
   tt without mismatch.

Swap charge on 1 pF holds
   With the followers after the swap, each toggle moved a 5 mV held
   difference by 0.28 mV (about 28 fF of follower input on 1 pF), and the
   best hold by 0.14 mV, against 0.1 mV. Fix: 2 pF holds, which gave
   0.16 mV and 0.08 mV (0.08 to 0.09 mV at the other corners). The held
   difference still loses about 3.6 % a toggle (detector bench, tt), so two
   holds 12 mV apart keep only about a third of it over 30 toggles (open).
   The droop without toggles is under 0.01 mV over 590 ns at every corner.
   With the comparator that has no input cascodes, scaled to a 5 mV
   difference, the best hold moves 0.083 to 0.098 mV a toggle and the
   difference loses 0.165 to 0.196 mV, 3.3 to 3.9 % (detector bench, one
   run at each corner).

Detector settling above 12 ns (open)
   After a 0.5 dB step the held difference stayed outside 1 % of its final
   value for 17.6 to 18.9 ns at the four corners, against 12 ns. Doubling
   the follower sink to 120 uA did not shorten it (19.3 and 18.9 ns at
   ss_hot). With the zeroed detector it is 10.2 ns at tt and ff_cold but
   14.3 ns at ss_hot and 13.5 ns at ss_cold, set by the load node (75 kohm
   and about 35 fF, 2.5 ns) and the follower into 2 pF (1.6 ns). A 12 um
   track switch gave 14.3 ns, a 100 uA follower sink 14.3 ns, a 68 kohm load
   with 340 fF coupling 13.5 ns, and a 16 um switch 13.5 ns, which is kept.
   With 120 fF on nd it is 10.2, 13.9, 12.7 and 9.4 ns at tt, ss_hot,
   ss_cold and ff_cold (detector bench, one run at each corner).

Detector step judged at a level the LNA does not reach
   The detector bench took its 0.5 dB step at 53 and 60 mV at rfout, the
   output of an LNA with 14.5 to 15.5 dB of gain. With the extracted cores
   and the wider output tap the calibrated LNA gives 39 mV at ss_hot and
   50 mV at ff_cold, and the step at 39 mV was 6.65 mV at ss_hot, which with
   1.33 mV of offset sigma leaves the margin at 5.0. Raising the square-law
   current from 20 to 35 uA (with the cancellation scaled) gave only 7.0 mV,
   because the device left weak inversion. Fix: the bench takes the step at
   39 and 50 mV, and the load is 80 kohm, which gives 8.0 mV at ss_hot and
   a margin of 6.0, with the held level at ss_cold at 0.14 V for a 50 mV
   tone. The ripple at the holds rose to 0.59 mV at ss_hot and 0.97 mV at
   ss_cold (open, see Detector ripple above budget).

Comparator preamplifier in triode at the held level
   The first pair's cascodes had their gates at vdd, so their sources held
   the pair's drains at about 0.52 V, and above a held level of about 0.3 V
   at ss_cold and 0.35 V at ss_hot the pair lost its Vds. Its gain fell
   from 8.6 at 0.25 V to 1.0 at 0.40 V at ss_cold (AC at 1 MHz after the
   operating point, no mismatch). Widening the cascodes gained only 0.05 V.
   Fix: no cascodes, with the first tail at 90 uA and 6.7 kohm loads so
   that the first stage's output settles in time. The follower now sets the
   top of the range: the first stage keeps 90 % of its gain from 0.10 to
   0.60 V at tt, 0.45 V at ss_hot and ss_cold and 0.65 V at ff_cold.

Offset bench read the switch step and stalled
   The bench raised swap on the edge where hold A opened, which the
   calibration never does, so the step that swap put on the still tracking
   hold read as comparator error, and one ss_hot mismatch sample stopped on
   its time step with the clock low at the operating point. Fix: swap keeps
   its state through both strobes, and the clock is high at the operating
   point.

Comparator error above 0.7 mV sigma (open)
   Three sizings were tried, each read with the offset bench at tt:
   a 32 um2 first pair with 40 um2 followers settled too slowly (above);
   a 128 um2 first pair of W/L 32 (moderate inversion, gain near 4) left the
   StrongARM's own offset at about 0.65 mV referred to the holds, for about
   1.0 mV in all (groups of devices with mismatch turned on one at a time,
   four samples each); the same pair at W/L of 128 with a 16 um2 second pair
   cut the latch share to 0.24 mV, and left the followers and their loads at
   about 0.63 mV and the first pair at 0.56 mV (six samples each), about
   0.9 mV in all. Reaching 0.7 mV needs about twice the follower and first
   pair areas, which adds follower input on the holds and settling time.

   Without the input cascodes, three more sizings were tried (offset bench,
   30 samples and runs without mismatch at ss_hot):

   - A 256/1 um first pair with 80/1 um followers left the previous held
     difference on the chain at the strobe, 0.4 to 0.7 mV without mismatch.
   - 80/1.5 um followers, a 128/2 um first pair and a 32/1 um second stage
     cut the static sigma of the chain to 0.54 mV at tt, but the error
     without mismatch rose to about 1 mV and the toggle to 0.25 mV.
   - A 192/1 um first pair gave a static sigma of 0.69 mV but 0.30 mV of
     error without mismatch at ss_hot and a toggle of 0.112 mV at ff_cold;
     80/0.7 um followers gave 0.71 mV and a toggle of 0.111 mV.

   The kept sizing (128/1 um pair, 80/0.5 um followers with 128/4 um loads)
   gives 1.05 to 1.18 mV sigma at the four corners (CI run of commit 17dec26). Area in the followers
   raises their input capacitance, which the 0.1 mV toggle limit on 2 pF
   holds caps near 45 fF, and area in the first pair slows the follower
   output. Reaching 0.67 mV needs about twice both areas, so larger holds
   or about twice the current, or a trimmed or auto-zeroed first stage.

Whole circuit
-------------

Search kept code 0 at tt
   The first calibration run chose code 0 while the AC sweep peaked at
   code 15 (1.05 dB lost). The held detector voltage falls as the tone grows
   (the square-law current flows in a load from vdd), while the logic keeps
   the code whose hold the comparator finds larger. Fix: the holds enter the
   comparator crossed in the top level, so dec = 1 means more power. The run
   at tt then chose code 15 with no loss.

Search stuck at the low-supply corners
   With the first comparator the runs at ss_hot and ss_cold stopped at
   code 8 or code 0 (up to 1.19 dB lost in one ss_cold mismatch sample). A
   trace at ss_hot showed the second decision equal to the first whenever
   swap rose at the start of compare swapped, so a new code never won once
   hold B was the best. The swap switches were too small to settle the
   comparator inputs within the 5 ns before the latch evaluates. Fix at the
   time: swap switches of 4 um (NMOS) and 8 um (PMOS); the plain ss_hot run
   then chose code 15 with no loss. When the followers moved after the swap
   pair, so that the switches drive only the follower gates, the switches
   went back to 1 um (NMOS) and 2 um (PMOS) at 0.13 um, as the comparator
   netlist has them now.

Held level still settling at reset release
   In the calibrate transient at tt (rst_n at 200 ns, 180 ns after the
   supply ramp), both holds were still falling when the search began: the
   held level went from 430.8 mV at release to 427.3 mV at about 340 ns at
   code 0, so the first codes carried about 3.5 mV of start-up drift in the
   direction of a stronger tone, against about 0.7 mV between neighbouring
   codes. The drift bench (benches/drift.py) now runs the search's schedule
   with the code held at 8 and fits a straight line over the 16 held values.
   With the first detector and rst_n at 200 ns it read 0.60 mV at tt, almost
   all of it over the first three codes, and 0.03 mV with rst_n at 400 ns.
   With the zeroed detector, whose slope is three times larger, a release at
   400 ns left 0.07 mV at tt and 0.10 mV at ff_cold but 0.34 mV at ss_hot
   and 1.82 mV at ss_cold, where the held level rose by 2.4 mV over the
   first five codes. A trace at ss_cold showed the cause: tune_gm's
   common-gate gate node stp charges its 2 pF from a few uA and reaches its
   level only about 550 ns after the ramp (0.29 V at 200 ns, 0.68 V at
   400 ns, 0.78 V at 600 ns), and the tone at rfout falls by 0.026 dB
   meanwhile. Fix: every bench releases rst_n at 600 ns, 580 ns after the
   ramp, which gives 0.066 mV at ss_cold and 0.057 mV at ss_hot (drift
   bench, one run each). The search still ends 665 ns after the release.
   The node's start-up belongs to tune_gm's bias network, whose redesign
   can shorten the hold-off again.

Benches
-------

Operating point lost with the holds open
   The benches that hold the logic at a code (sparam, noise, kick, model
   and the calibrate sweep) held both sample lines low. With the detector
   whose level is zeroed in reset, the trim gate and both holds then had no
   DC path, the operating point failed at ss_cold and fell back to a
   transient one with the LNA unbiased: S21 read -39.7 dB at every code in
   the calibrate sweep, so the band centre read 18 %, and the sparam bench
   stopped (timestep too small). Fix: the held logic keeps both sample
   lines high, as in reset, so the holds track and the zeroing amplifier
   drives the trim gate. The sweep then converged without gmin or source
   stepping and gave 12.81 to 12.98 dB over the codes at ss_cold.

Detune that puts the AC peak on the low codes
   The row search_found_detuned needs a gate capacitance offset that moves
   the AC peak of S21 at 2.44 GHz to codes 0 to 3, so that a search that
   ends on code 15 whatever it sees fails. The tuning range is one-sided and
   small, so the offset is large. AC sweeps of all codes (cores extracted)
   put the peak on code 8, 7, 5, 4 and 3 at tt for offsets of 0, -100,
   -140, -180 and -260 fF, and on code 15, 12, 6, 5 and 3 at ss_hot for 0,
   -100, -200, -260 and -400 fF. The calibrate transient at tt with -300 fF,
   and at ss_hot with -400 and -450 fF, stopped at the supply ramp (timestep
   too small), because the offset leaves the sense node with almost no
   capacitance. Fix: the row runs at tt with -260 fF, where code 15 lies
   0.127 dB below the peak, and ss_hot stands in the pending list.

Stability sweep below the rows' band
   A decade sweep in the sp analysis does not end on its stop frequency
   (``sp dec 40 0.1G 20G`` stops at 19.95 GHz), so the sweep had started at
   94.6 MHz to land a point on 20 GHz, and the greatest abs(Delta) sat below
   0.1 GHz. Fix: ``sp lin 200 0.1G 20G``, 100 MHz steps from 0.1 to 20 GHz.

Cosim check that could not fail
   The d_cosim check echoed "done never rose" and printed no figure, which
   no row judged. Fix: done and the release are timed by measures, so a done
   that never rises voids the run, and the row cosim_done holds the time to
   700 ns. A copy of the deck stopped at 600 ns gave no value for the row.

Bias outputs into stand-in diodes
   Every bias output fed a 2 um by 1 um diode, not the input of its block.
   Fix: each output feeds a copy of its block's input network (device size,
   source resistor and decoupling capacitor), and the bench prints each
   output's error against 50 uA.

Noise equal at every code
   Every code after the first read the noise plot of code 0, because each
   noise analysis adds two plots and ``setplot noise1`` kept selecting the
   first. Fix: ``destroy all`` after each code.

AC sweep of the calibration run at zero supply
   The sweep after the transient read -90 dB, because the supply and bias are
   piecewise-linear sources whose value at time zero is 0. Fix: a DC value on
   each ramped source for the sweep.

d_cosim after reset
   ``reset`` between the transient and the sweep restarts the circuit, and
   d_cosim then reports no ports. The sweep then altered the code sources and
   ran without a reset in the same process.

Calibration run hung in the sweep
   With the sweep in the same process, d_cosim printed "This VVP simulation
   has already run and can not be reused" at each operating point, and one
   run of 20 in a whole sign-off (tt) hung after code 7 until the 20 minute
   time-out. Fix: the sweep runs as a second deck with the same netlist and
   seed and the logic held at constant levels. Its S21 and S11 at tt sample 1
   agreed with the single-process sweep to 9 digits, so it draws the same
   mismatch sample.

Layout
------

Drain-to-cascode coupling in the drawn core
   The first extraction of lna_core gave a least Rollett K of 0.42 at
   12.4 GHz on the core bench at tt, against 1.98 on the schematic. The kit's
   MOS generator runs Metal1 and Metal2 over the whole length of every source
   and drain strip, which put 69 fF between drain and casc (M2) and 138 fF
   between casc and src (M1). Dropping only the drain to casc capacitance in
   the extracted netlist restored K to 1.5. Fix: the source vias sit on the
   lower 45% of each finger and the drain vias on the upper 45%, so no Metal2
   runs beside a strip of the other net, and M2's diffusion contacts cover the
   middle 20% of each finger. This left 11.7 fF from drain to casc and
   74 fF from casc to src, and K is 1.37 at tt and 1.32 at ff_cold (extracted,
   core bench, least over 0.1 to 20 GHz). M1 keeps full contacts because its
   source resistance is in series with Ls.

Cascode net in two halves
   The first LVS run found casc as two nets, one for each half of M1 and M2,
   because each half had its own Metal4 sheet. Fix: a Metal4 bridge between
   the two rows, on the axis.

MIM generator clipped C1
   The kit's Magic generator limits cap_cmim to 30 um a side and clips a
   larger w or l with only a message. C1 is 44 um a side, which the kit's
   rule deck allows (up to 5625 um2), so the script raises the generator's
   own wmax and lmax for C1.

TopMetal1 tab too close to the C4 top plate
   With C3 beside C4, the drain tab that fed C3 ran 1.4 um below the C4 top
   plate, under the 1.64 um of TM1.b. Fix: C3 sits on the axis between the
   cascode row and C4, and one TopMetal1 strap on the axis feeds both top
   plates, which also keeps the output path symmetric.

Sense capacitance above the estimate
   The extracted sense net carries 75 fF of wiring capacitance (38 fF to vss,
   mostly the C1 bottom plate, 18 fF to src and 15 fF to casc) against the
   20 fF of the schematic estimate. With the extracted core the least-S11
   frequency of codes 7 and 8 fell from 2.52 GHz (L2 of 6.15 nH, centred for
   an estimated 3.5 % shift) to 2.31 GHz, and Re(Zin) to 28 ohm. Fix: L2 of
   5.6 nH and Ls of 0.6 nH, which put codes 7 and 8 at 2.445 and 2.455 GHz
   at tt with the extracted core (see the entry under LNA core).

R1 shorter than the kit allows
   The source resistor of tune_gm is 0.4 um long in the schematic, and the
   kit's rules ask for a poly resistor of at least 0.5 um (Rppd.a, Rppd.e).
   The layout draws R1 1.15 um wide and 0.5 um long, which gives 172.8 ohm
   against 172.8 ohm for the 1 by 0.4 um resistor (kit model, ngspice, tt),
   while 1 by 0.5 um would give 198.5 ohm. LVS refused the size difference.
   Fix: R1 in the schematic takes the drawn size, 1.15 by 0.5 um.

rhigh read back as rppd
   The first LVS run of tune_gm found R5 and R7 as rppd, because Magic
   writes rhigh without its nSD and nothing else in the GDS tells the two
   apart. Fix: layout/extblock.py adds nSD over the pSD of every cell whose
   name starts with rhigh, next to the EXTBlock that it adds to both kinds.

Strip vias of a 0.5 um finger
   On M18 (0.5 um wide) the generator's Metal2 on the source and drain
   strips ends 0.105 um from the gate contact (M2.b). Fix: M18 is drawn
   without strip vias, and its strips leave on Metal1 below the device.

Gate bar over PMOS drain strips
   A Metal2 bar that joined the gate contacts of MPF and MPB ran 0.105 um
   above their inner drain strips (M2.b). Fix: those gates are joined on
   Metal1 only. M13 and MPA keep the Metal2 bar, because their inner strip
   is the diode's drain and is run up into it.

Neighbouring gate contacts of the common-gate pair
   M1A and M1B share one strip of eight fingers (A B B A A B B A), so that
   every source strip is shared. The generator's gate contacts sit 0.08 um
   apart on Metal1, which only a common bar makes legal, and the A and B
   gates are different nets. Fix: the script erases the upper contacts of
   the A fingers and the lower contacts of the B fingers, so A is fed from
   below and B from above. The first draw also shorted pri to vdd, where the
   vdd column's top cut landed on the pri sheet of the middle strip, and
   split stp, where the middle A bar was joined to MD1 but not to the stp
   track. Both were found by LVS and fixed in the script.

Tuning path capacitance after layout
   The extracted tune_gm carries 147 fF of wiring capacitance. The source
   node cgs has 17.7 fF (6.3 fF to vss, mostly the C1 bottom plate, 3.9 fF to
   pri and 3.8 fF to vdd, mostly between the fingers of the pair) and pri
   has 14.6 fF (4.8 fF to csd, 3.9 fF to cgs), against the 10 fF that the
   schematic estimated on each. With both cores extracted, beta_phase is
   4.1 degrees at tt (bench sparam, code 4) against 5.3 degrees with the
   tune_gm schematic and its estimates in the same run, and still above the
   2 degrees of the row (open). Drawing the pair as four separate two-finger
   devices gave 4.3 degrees with the sources on the outer strips and 4.1
   degrees with them on the inner strips.

Wide-line space missed between two wide lines
   The first version of the kit-rule script took the space beside a wide
   line as a region separation check of the layer against its own wide parts,
   the form of the kit's rule deck. Through KLayout's Python module that check
   finds nothing between two lines that are both wide, so it printed no
   neighbour for M4.e of lna_core, whose two 11.5 um plates sit 0.67 um from
   the next Metal4 sheet, and 1.15 um for M3.e of tune_gm, where the least
   space is 0.395 um. Fix: the outer edges of the wide parts are checked
   against every edge of the layer, and the tests draw pairs of wide lines.

Real-number model
-----------------

Gate current split by assumption
   The model needs to know how much of the gate current returns through Ls
   (the gate-source admittance) and how much goes to ground (the sense path
   of tune_gm, the bias resistor and the wiring), and one AC run cannot tell
   them apart. Taking the gate-source capacitance from the quadrature part of
   the source current over v_gs gave -52 fF at tt, because the drain current
   lags v_gs. Taking it from the operating point, cgs summed over the 44
   extracted M1 fingers, gave 73 fF. The model then met the transistors
   within 0.09 dB at every corner, but with Ls typed as 0.06 nH it followed
   the faulty circuit to within 0.80 dB, because the shunt took up the
   change (4.7 to 2.0 mS, 880 to 995 fF). Fix: the bench runs the fit codes
   a second time with Ls altered to 1.5 nH and solves both runs together.
   At tt this gives 652 fF and 0.65 mS between gate and source, the model
   still meets the transistors within 0.055 dB, and the same fault moves
   gain_error_db to 1.78 dB (bench model, tt, cores extracted).

Planted coil fault counted as no catch
   With Ls typed as 0.06 nH the model bench exited with an error at tt and
   ff_cold, because the IM3 slope left the 3:1 region (2.43 and 4.05 dB/dB),
   and a fault whose bench stops is no catch, although model_gain read 1.52
   and 1.77 dB at the other two corners. Fix: the slope check is the row
   im3_slope, so the bench prints every figure and the slope fails as a row.
   In the CI run of commit 1654410 the fault failed model_gain at every
   corner (1.52 to 2.04 dB). A 10 ps step, tried to halve the bench's time,
   moved the slopes at tt to 2.36 to 2.70 dB/dB, so the step stays 5 ps.

CI over 30 minutes
   The CI run of commit 68f6bed took 31.4 minutes on 8 cores. The detector
   bench (230 s a corner) started last, and the fault check ran the faulted
   model bench two corners at a time for 339 s. Fix: the model bench runs
   its decks side by side, the detector bench takes 20 ps steps in its droop
   run, the offset search bisects in 9 steps instead of 11, and the tests
   run beside the sign-off. The CI run of commit 1654410 took 28.7 minutes,
   with the fault check at 152 s, although its calibrate runs each took
   about a minute longer than in the earlier run on the same machine.

String parameters in Icarus
   Icarus 13 stopped with "Unable to bind variable" when the corner reached
   the model through a parameter of the sweep module, and aborted on an
   assertion when the model compared CORNER with a literal of another length
   at elaboration (a corner named nokit). Fix: the sweep takes the corner as
   a macro that expands to a literal, and the model copies CORNER into a
   string variable and compares it at run time.
