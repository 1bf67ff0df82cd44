Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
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

Tuning DAC
----------

Code settling (open)
   No vtune gate node settles to 1 % of a code step within the 40 ns of one
   code at any corner. The diode loads are 8 to 40 kohm at 1 to 15 uA, the
   fast switch injects about 1.4 mV when it opens, and the code 7 to 8 step
   must charge the new output from 1 uA. The gate node of the positive path
   was cut from 0.5 pF to 0.1 pF. The whole-circuit search is judged with
   this settling by the row search_loss.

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
   through 40 kohm. Fix: fast is high for the first cycle after done.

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
   steps. Fix: the detector bench caps the step at 5 ps.

Detector ripple above budget (open)
   The ripple at the holds is 0.27 mV peak to peak at tt and 0.51 mV at
   ff_cold against 0.2 mV. A 35 fF MIM on vn (2 ns with the load) and 2 pF
   holds brought it to 0.05 mV at tt and 0.12 mV at ff_cold, but it is still
   0.26 mV at ss_hot and 0.27 mV at ss_cold (detector bench, schematic, one
   run at each corner).

Detector step below 25 mV at ss_hot (open)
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

Detector settling above 12 ns (open)
   After a 0.5 dB step the held difference stays outside 1 % of its final
   value for 17.6 to 18.9 ns at the four corners, against 12 ns. Doubling
   the follower sink to 120 uA did not shorten it (19.3 and 18.9 ns at
   ss_hot). The cause was not isolated; the 2 pF holds and the 35 fF on vn
   both add to it.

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
   comparator inputs within the 5 ns before the latch evaluates. Fix: swap
   switches of 4 um (NMOS) and 8 um (PMOS); the plain ss_hot run then chose
   code 15 with no loss.

Benches
-------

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
