Design review
=============

The plan was reviewed before design work started. Each row below is a fault
that the review showed with a failing case, the fix that the plan took, and
the bench or run that covers it now. Figures are from the schematic, from the CI run of ``signoff run
signoff/listune.toml`` on the first cut, unless the row says otherwise. A finding whose run is not made yet
points at its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 22 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run and its figure
   * - 1
     - A subtracting sign stage puts 12 to 16 pA/sqrt(Hz) into the primary,
       so NF exceeds 4.5 dB at ss_hot.
     - blocks nf
     - The sign stage selects a polarity, so primary current and noise scale
       with abs(beta); beta narrowed to +-0.2 with L1 of 4 nH.
     - Bench ``noise`` at all 16 codes, printing ``tune_share_pct_code_K``.
       At tt the tuning path makes 35 % of the output noise at code 7 and 69 % at code 15, and the worst NF over the codes within 0.5 dB of the peak is 3.88 dB; at ss_hot 35 % to 65 % and 4.30 dB (limit 4.5 dB). The share is well above the plan's budget, because the common-source device of the tuning path draws several hundred microamperes at the end codes.
   * - 2
     - A 15 to 23 degree phase error of beta tilts the gain by 0.5 to 0.9 dB,
       so the peak sits at an end code far from the least-S11 code.
     - degrades s11_cal, nf
     - arg(beta) within 5 degrees by the common-gate source pole; every code
       must meet s11_cal, nf and stability.
     - Bench ``sparam`` prints ``beta_arg_deg``, ``rezin_peak_ohm``,
       ``peak_code`` and ``least_s11_code``. At tt the peak code is 15 and the least-S11 code is 0 at every corner; Re(Zin) is 29 ohm at the peak code and 40 ohm at the least-S11 code; ``beta_arg_deg`` is 76 degrees at tt (the worst code with abs(beta) of 0.05 or more, near the centre where beta is small), and the end codes lag by 24 degrees (code 0) and 38 degrees (code 15). S11 at the worst code within 0.5 dB of the peak is -11.6 dB at tt and -10.4 dB at ff_cold. The tilt is present
       (see Design failures, phase of beta). The crossing run with gate
       capacitance +-12 % is not made yet (pending row
       ``crossing_gate_cap``).
   * - 3
     - Near the primary self-resonance (7.5 to 8.5 GHz) the fixed-R coil
       model has a Q of 31 to 35, and code 15 gave abs(S11) above 1 from 8
       to 10.5 GHz.
     - blocks stability_k, stability_delta, tuning_loop
     - A pole at the common-gate source between 6 and 10 GHz.
     - Bench ``sparam`` over 0.1 to 20 GHz at all codes and every corner in
       CI, and bench ``kick``. Least K is 2.74 at tt and 2.74 to 3.43 over the corners; greatest abs(Delta) is 0.989 at tt and 0.990 at ff_cold, reached at the low end of the sweep where both ports are reflective. The worst kick ring ratio is 2.3e-7 (ff_cold).
   * - 4
     - An 8 um2 input pair gives 2.2 to 2.8 mV of offset, so 12 mV is only
       4.3 to 5.5 sigma.
     - blocks detector_margin
     - Input pair of 20 um2 or more; 1.6 mV budget referred to the holds.
     - Bench ``offset`` (30 samples), bench ``detector`` and the goal
       ``detector_margin``. Offset sigma 1.34 mV at tt over 30 samples; the least detector step for 0.5 dB is 13.95 mV (ss_hot), so ``detector_margin`` is 10.4.
   * - 5
     - Comparator input charge shared with the holds at each swap moves the
       best hold toward the new one; the hold opened on the edge that moved
       swap.
     - degrades detector_margin, search_loss
     - Matched followers after the swap pair, holds 50 times the follower
       input, swap moves only at settle and compare swapped.
     - Bench ``detector`` on the real schedule, printing ``droop_mv`` over
       600 ns; the logic testbench checks that swap never moves on an edge
       that opens a hold. In the CI run of commit 1654410, with swap held, the held difference moved by 0.0011 mV (tt), 0.0030 mV (ss_hot), 0.0003 mV (ss_cold) and 0.0019 mV (ff_cold) over 590 ns, against 0.5 mV; with swap toggling it loses more (``toggle_loss`` in ``signoff/pending``). The followers sit ahead of the swap pair, one per hold, because a follower after the swap lost 36 % of the held difference in the detector bench; the follower offset is then outside the two-decision check.
   * - 6
     - A single kick leaves net charge that drains through R_G, and the same
       tau leaves M1 unsettled for the first codes if rst_n rises early.
     - blocks tuning_loop, degrades calibrate
     - A current doublet with no net charge, read at rfout; rst_n rises 5
       tau after the supply settles.
     - Bench ``kick`` (doublet into the M1 gate, all 16 codes). Bench
       ``calibrate`` releases rst_n at 600 ns, 580 ns after the 20 ns
       ramp, against 5 tau = 150 ns, because tune_gm's common-gate bias
       settles later (finding 26; row ``hold_drift``). Worst ring ratio
       3.7e-7 at ff_cold (limit 0.01, CI run of commit 17dec26). The
       calibrate runs with earlier releases are in the crossing record.
   * - 7
     - A 10 kohm vtune resistor with a detector filter that rejects ripple by
       60 dB needs 21 ns to settle in a 20 ns window.
     - degrades search_loss
     - 40 kohm, shorted by a switch while ``fast`` is high. The switch
       hardly conducts at ss_cold (finding 35), so the feed resistors are
       now 4.2 kohm.
     - Bench ``dac`` prints ``error_pct``, the vtune error at the sample
       instant, judged by row ``dac_error`` (1.51 to 2.67 %, open, see
       finding 35); bench ``detector`` prints ``settle_ns`` at the hold
       (row ``detector_settling``); bench ``noise`` runs with the switch
       open.
   * - 8
     - 20 calibrate runs of 6 minutes fill 8 cores in three waves, and the
       offset, kick, two-tone and flow runs were left out.
     - degrades the CI time aim
     - Each calibrate run under 4 processor minutes, offset by a trim search
       in one deck, kick codes in one deck.
     - The wall time of every bench's runs in the CI run of commit 1654410,
       read from the times of the files in each run folder, in the README's
       Time section. A calibrate run took 165 to 200 s alone while the
       benches were designed, under the plan's 4 minutes, and 288 to 365 s
       with eight runs side by side in that CI run; its spec check took
       1,566 s and the whole run 28.7 minutes on 8 cores, against 30.
   * - 9
     - The kit's bond pad model for ngspice is empty, so no bench carried pad
       capacitance.
     - degrades s11_cal
     - Every bench loads rfin with 100 fF for the pad and ESD, as an
       estimated load.
     - Bench ``sparam`` with and without the load, once. Run once at tt with stand-in detector and comparator cells before those cells existed: S11 at the worst code within 0.5 dB of the peak was -11.60 dB with the 100 fF and -11.63 dB without it, and S21 15.57 dB against 15.53 dB.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 22 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run and its status
   * - 1
     - The rows that the specification binds on extracted layout (S21, S11,
       NF, K, abs(Delta)) and the DRC and LVS of each drawn block are judged
       only on schematics, because the one configuration is of kind models.
     - blocks a release
     - A configuration of kind analog for lna_core and tune_gm, with DRC,
       LVS and the S21, S11, NF, K and abs(Delta) rows on extracted netlists
       at every corner.
     - ``signoff/lna_core.toml`` and ``signoff/tune_gm.toml`` (kind analog)
       check DRC, LVS and the rows core_stability_k and tune_loop on each
       extracted cell. ``signoff/listune.toml`` gives both cells their
       layouts, so every whole-circuit bench simulates the extracted cores
       with the other blocks on schematic. See the README for the figures.
   * - 2
     - IIP3 is read only at the model's calibrated code, while silicon can
       stop on any code within the offset of the peak, and two-tone runs at
       two codes cannot cover the common-gate, off and common-source states.
     - degrades iip3
     - Two-tone runs at codes 0, 7 and 15 at every corner, and
       ``model.iip3_dbm`` as the worst IIP3 over every code within 0.5 dB of
       the peak gain.
     - Not built yet. The model is not written, and its rows stand in
       ``signoff/pending`` with this rule in the reason.

Review of the first cut
-----------------------

The first cut was run and read as a designer reads it. Each row below is a
finding of that review with the run that covers it now. Figures name their
bench and corner, and come from runs with lna_core and tune_gm extracted and
the other blocks on schematic, unless the row says otherwise. The README
gives the figures of the whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 22 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run and its figure
   * - 10
     - beta lags by 24 to 76 degrees, so the search takes code 15 and moves
       the match to 2.62 GHz.
     - defeats the calibration
     - The common-gate device is split into a pair on one source with a
       180 ohm poly source resistor (1.4 mA), so its source pole moves up
       and no steering device sits in the stack; the common-source path is
       cascoded; a 4 kohm resistor on the primary cancels the quadrature
       part from the winding capacitance.
     - Rows ``beta_phase`` (bench sparam) and ``band_centre`` (bench
       calibrate, fine sweep at the chosen code). beta_phase is 1.2 degrees
       at tt and 1.4 at ff_cold, but 7.1 at ss_hot and 5.6 at ss_cold
       (open, ``signoff/pending``). The band centre lies within 0.2 to
       1.6 % of 2.44 GHz at the four corners without mismatch. The
       gate-capacitance crossing is in the crossing record.
   * - 11
     - A flat gain dome and a 0.035 dB comparator dead zone leave the match
       4.5 % off at one sigma.
     - degrades the band centre
     - A replica subtracts the detector's DC level; the comparator's
       followers sit after the swap; the latch is reset while clk is high.
     - Benches detector and offset, row ``band_centre``. The first cut gave
       8.0 mV for 0.5 dB at ss_hot and 1.33 mV of offset sigma. The
       detector is now zeroed in reset and meets row ``detector_slope``
       (25 mV or more at every corner); the comparator's error still misses
       row ``comparator_error`` (see findings 26 and 33).
   * - 12
     - A Q_in of 2 would double the tuning path's noise and block nf.
     - would block nf
     - Q_in stays near 1 (L2 5.6 nH with Ls 0.6 nH on the extracted core).
     - Bench noise at every code: NF 3.26 dB worst at tt and 3.82 dB at
       ss_hot (codes within 0.5 dB of the peak, which is every code).
   * - 13
     - The common-gate device, its 740 ohm source resistor and an
       oversized common-source device put noise on the gate at every code.
     - degrades nf
     - A poly source resistor of 180 ohm, which at the same headroom has
       half the noise current of a transistor sink; common-source gm held
       to what the range allows.
     - Bench noise prints the tuning path's share per code: 42 % (code 7)
       to 58 % (code 15) at tt, and NF stays under 4.0 dB at every code and
       corner (3.82 dB at ss_hot). The noise current into the primary was
       not measured on its own.
   * - 14
     - Codes 0 to 3 give the same beta, and the step through zero is coarse.
     - degrades resolution
     - The pair's gates come from two diodes fed with the DAC current and
       its complement, so the split follows the code linearly.
     - Bench sparam prints beta per code and ``beta_step_min`` (0.0054 at
       tt, every step positive). beta runs from +0.15 to -0.014 and crosses
       zero near code 13, not between codes 7 and 8 (open, listed).
   * - 15
     - The DAC slews across the sign change, so codes 8 and 9 read weak.
     - degrades search_loss
     - Each side keeps its half step (keepers), the currents are four
       times larger, and the vtune switches have half-size dummies.
     - Row ``dac_error`` (bench dac, tune_gm as the load, error at the
       sample instant): 4.9 % at tt and 50.5 % at ss_cold against 1 % in
       the first cut, 1.5 to 2.7 % with 4.2 kohm feed resistors (open,
       see finding 35).
   * - 16
     - The followers' offset sits outside the two-decision check.
     - degrades search_loss
     - The swap pair sits on the holds, the followers after it.
     - Bench offset bisects in both swap states; its worst case is the
       figure of ``comparator_offset`` (30 samples at tt).
   * - 17
     - The preamplifier carries the last decision (a 0.9 mV dead zone).
     - degrades the band centre
     - The latch nodes are reset and equalised while clk is high; the
       hold switches have half-size dummies.
     - Bench offset after a decision 3 mV to either side: the threshold
       moves by 0.25 mV at most without mismatch.
   * - 18
     - Both holds float in reset, and an asynchronous release can commit
       code 0 on an untracked hold.
     - could block search_loss
     - A two-flop reset synchroniser; both holds track while reset is
       asserted.
     - The logic testbench releases reset at 11 phases of the clock:
       done comes 660 to 670 ns after the release, no output is unknown.
       The calibrate bench gives done at 665.4 ns; the reset-release sweep
       is in the crossing record. The logic bench (row logic_bench) releases
       reset at 25 phases, down to 20 ps from a rising edge, on 8 model
       chips, and its reset test (row logic_reset) asserts reset at 50
       points of the search: the same search each time, done 670 ns after
       the release at the latest, no unknown output.
   * - 19
     - A steeper detector does not fit 1.08 V at ss_cold.
     - would block the search
     - Replica subtraction, slope set at the corner that gives the least;
       now a level zeroed in reset, so the held level does not move with
       the gain.
     - Bench detector prints the held level after the step at both ends
       of 11 to 17 dB: 0.290 and 0.170 V at ss_cold, 0.576 and 0.496 V at
       ff_cold (one run at each corner, schematic).
   * - 20
     - A range of +-4.5 % cannot re-centre 5 % coil spreads with 12 % of
       gate capacitance.
     - degrades the band centre
     - The input loop was re-centred on the extracted core.
     - Row ``band_centre`` on the extracted cores at every corner, and the
       gate-capacitance crossing on calibrate (crossing record).
   * - 21
     - The calibrate arithmetic and the offset and detector readings have
       no known-answer tests; the cosim bench cannot fail; four planted
       measurement bugs survived.
     - a check that cannot fail
     - Known-answer tests; the cosim bench measures done.
     - tests/test_calibrate.py, tests/test_rfmeas.py (each of the four
       planted bugs fails a test), row ``cosim_done`` (done 667 ns). The
       offset and detector readings are ngspice scripts that the benches
       source, and tests/test_readings.py runs them on known waveforms (an
       ideal comparator with a set offset in each swap state, holds with a
       known step, ripple, time constant and droop, and runs too short to
       read, which must fail).
   * - 22
     - The Makefile writes xschem's state under HOME.
     - breaks the set-up
     - xschem's state lives under build/home.
     - ``make all`` as a user without root with HOME=/nonexistent passed;
       CI runs with an empty HOME.
   * - 23
     - The greatest abs(Delta) sits below the rows' 0.1 GHz.
     - cosmetic
     - The sweep starts at 0.1 GHz.
     - Bench sparam, 100 MHz steps from 0.1 to 20 GHz: abs(Delta) is
       0.989 at tt.
   * - 24
     - The cascode leaves saturation at -25 dBm per tone.
     - degrades linearity
     - M2 narrowed to 220 um and the output tap widened, so the drain sees
       about 160 ohm and swings less.
     - Bench twotone (record outside CI, codes 0, 7 and 15, two levels 5 dB
       apart): IIP3, IM3 slope and the cascode's margin per corner in the
       README. The model bench repeats the two levels at every corner in CI,
       and its row im3_slope fails on a slope more than 0.5 dB/dB off 3
       (2.83 to 3.13 with the cores extracted). The linearity record at tt finds slopes of 4.0 to
       4.2 between -20 and -15 dBm a tone, where the output starts to
       compress.

Review of the built specification
---------------------------------

The circuit with every row of the specification built was read as a
designer reads netlists, layouts and waveforms, and the plan was then
revised for the loop's sight and authority. Each row below is a finding of
those two reviews with the run that covers it now. The loop's own precision
(detector, comparator, held-level drift, code settling and the logic bench)
is built now; the match's notch, the quiet sense path and the redrawn cores
come with the next revision of lna_core and tune_gm, and their rows say so.
Figures name their bench and corner, with lna_core and tune_gm extracted and
the other blocks on schematic, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 22 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run and its figure
   * - 25
     - Over all 16 codes S21 at 2.44 GHz moves 0.05 to 0.18 dB and S11
       0.2 to 0.5 dB, because Re(Zin) near 29 ohm sets S11; with 300 fF
       added at the gate no code recovers the match.
     - defeats the calibration
     - Re(Zin) within 42 to 58 ohm at the centre code, Q_in raised, a
       range of at least +-6 % of the least-S11 frequency.
     - Not built yet: it needs the revised lna_core and tune_gm. Rows
       match_authority, match_found, detune_match and detune_centre come
       with them and stand in ``signoff/pending``. Bench sparam at tt
       today: S21 13.08 to 13.20 dB and S11 -11.22 to -11.45 dB over the
       codes.
   * - 26
     - Neighbouring codes differ by about 0.16 mV at the holds, against a
       comparator error of 1.33 mV sigma and a held level that drifts by
       3.5 to 8 mV after reset release, so the artefacts choose the code.
     - defeats the calibration
     - The detector's level is zeroed in reset and its slope raised to
       50 mV/dB or more; the comparator has no input cascodes; reset is
       released 580 ns after the supply ramp.
     - Rows ``detector_slope`` (bench detector), ``comparator_error`` and
       ``comparator_bias`` (bench offset), ``hold_drift`` (bench drift) and
       ``search_found`` (bench calibrate). In the CI run of commit 17dec26 the detector's step for 0.5 dB is 26.6 to 42.3 mV (53 to 85 mV/dB), the comparator's error 1.05 to 1.18 mV sigma (missed) and 0.17 to 0.38 mV without mismatch (missed), the drift 0.04 to 0.19 mV, and the search ends on the AC peak code at tt and ss_hot and within 0.01 dB of it in every sample.
   * - 27
     - The tuning path is 41 to 57 % of the output noise at every code at
       tt, because the sense capacitor couples the common-gate device's
       source noise onto the gate.
     - blocks nf_stretch
     - A smaller sense ratio with current gain after the common-gate
       device, the ratio set where gate-coupled and primary-carried noise
       balance.
     - Not built yet: it needs the revised tune_gm. Bench noise prints the
       share per code today (``tune_share_pct_code_K``).
   * - 28
     - The search takes the noisiest code (code 15 at ss_hot, NF 3.82 dB,
       over codes 7 and 8 at 3.18 dB) for 0.03 dB of gain.
     - degrades nf
     - Follows from 25 to 27.
     - Not built yet; nf and nf_stretch at the chosen code come with the
       revised cores. NF at the chosen code is 2.59 dB at tt (code 8) and 3.87 dB at ss_hot (code 15) (noise bench, CI run).
   * - 29
     - The logic bench's detector answered at once and its reference copied
       the design's own decision, so holds closed at the end of settle and
       ``fast`` left high through sample both passed it.
     - a check that cannot fail
     - The bench models vtune (3.2 ns while ``fast`` is high, 3.4 ns while
       it is low) and a detector that settles to 1 % in 12 ns with 0.2 mV
       of ripple, writes its expected search from the calibration sequence,
       and checks every cycle of the schedule.
     - Row ``logic_bench``: 0 of 21,024 checks fail on the RTL; the planted
       faults ``cal_fsm_holds_close_in_settle`` and
       ``cal_fsm_fast_through_sample`` fail 2,698 and 992 checks, and the first-decision fault 2,423 (CI run of commit 17dec26).
   * - 30
     - lna_core's bias device M3 and tune_gm's ABBAABBA pair do not share
       diffusion with the devices they match.
     - degrades beta and gain spread on silicon
     - M3 from M1's finger with dummies and a cascode replica; one strip
       dummy, ABBAABBA, dummy in tune_gm.
     - Not built yet: it comes with the redrawn cores.
   * - 31
     - Stale and missing figures in the pending list, the review table and
       the datasheet.
     - misleads a user
     - Figures quoted from the run that made them.
     - The tuning_range row quotes the sparam run (beta +0.152 to -0.0027,
       crossing between codes 14 and 15). The datasheet gives a pins table
       for each view, the reset hold-off and the clock tolerance as the
       benches run them, an S11-against-code curve and a gain curve whose
       legend sits outside the axes. The reset hold-off (rst_n at 600 ns) and the least clock (95.8 MHz) are the benches' own.
   * - 32
     - Rule margins on hard-coded sheet edges; no gate resistance in the
       extraction.
     - degrades nf margin by estimate
     - Sheet edges from the finger width; an rfmode noise run.
     - Not built yet: it comes with the redrawn cores.
   * - 33
     - The comparator's first pair ran in triode above a held level of about
       0.35 V at ss_hot, so the chain's offset was 3.84 mV sigma there, and
       the offset bench ran only at tt at 0.30 V.
     - blocks the detector margin at ss_hot
     - The input cascodes are removed, so the follower sets the top of the
       range (0.45 V at ss_hot and ss_cold); the offset bench runs at every
       corner at the lowest and highest held level.
     - Bench offset at both test levels at every corner. At the test levels of 0.256 and 0.408 V the error without mismatch is 0.24, 0.17, 0.25 and 0.38 mV at tt, ss_hot, ss_cold and ff_cold, and its sigma over 30 samples 1.11, 1.12, 1.05 and 1.18 mV (CI run), against 3.84 mV sigma at ss_hot before. The budget of 0.67 mV sigma is still missed (open).
   * - 34
     - The held level spread 52 to 77 mV sigma under mismatch, one ss_cold
       sample at 0.086 V.
     - yield risk for the search
     - The detector's level is zeroed in reset against a reference matched
       to the load, which takes out the replica, cancellation and follower
       mismatch.
     - Row ``held_level`` (bench held, 30 samples at ss_cold and ss_hot).
       The held level over 30 samples lies at 0.299 to 0.361 V at ss_cold and 0.256 to 0.407 V at ss_hot (CI run).
   * - 35
     - dac_error at ss_cold is the feed resistor, not switch charge: the
       NMOS fast switch hardly conducts there.
     - blocks dac_error
     - Feed resistors R5 and R7 of 4.2 kohm, which settle without the switch.
     - Row ``dac_error``: 1.52 % at tt, 1.93 % at ss_hot, 2.67 % at
       ss_cold, 1.51 % at ff_cold (against 4.9 to 50.5 % before), still over
       1 % because tune_gm's bias nodes stp, stn and pa drift into gate_n
       (open). NF at code 15 rose from 3.255 to 3.335 dB at tt and from
       3.820 to 3.872 dB at ss_hot (bench noise).
   * - 36
     - beta's phase at ss_hot and ss_cold comes from the common-source
       branch, and the keep current and the primary node's capacitance hold
       beta positive.
     - blocks beta_phase
     - Common-gate pair fully off on the unused side, no standing
       common-source current, feed mirrors saturated.
     - Not built yet: row ``beta_phase`` stays open with the revised
       tune_gm.
   * - 37
     - The common-gate device's noise in the primary scales with the tuning
       reactance over the sense ratio, so +-8 % costs an excess noise factor
       of about 0.4 at one end.
     - blocks nf at the end code
     - At least +-6 %, each side as far toward 8 % as its end code's NF
       allows.
     - Not built yet: it comes with the revised tune_gm.
   * - 38
     - Nothing failed on a blind loop: the comparator's mean error counted
       as no error, the chosen code was only recorded, and a loop that ends
       on code 15 met search_loss.
     - a check that cannot fail
     - Rows for the error without mismatch and for the search's gain loss,
       nominal and detuned.
     - Rows ``comparator_bias``, ``comparator_error``, ``search_found`` and
       ``search_found_detuned``. A gate capacitance 260 fF lower puts the
       AC peak on code 3 at tt, where code 15 is 0.127 dB down. In the CI run both rows are met (0 dB and 0.0014 dB); at ss_hot no offset that the transient survives reaches codes 0 to 3, which stands in ``signoff/pending``.
   * - 39
     - The comparator was to be judged at one held level that spreads under
       mismatch, and the drift was a span that the ripple's phase alone
       spreads by 0.18 mV.
     - a row that cannot be read
     - The comparator is tested at the lowest and highest held level; the
       drift is the trend of a straight-line fit over the 16 held values.
     - Rows ``held_level``, ``comparator_error`` and ``hold_drift``;
       tests/test_drift.py checks the fit on a known ramp and on
       alternating ripple.
   * - 40
     - The revised cores will raise S21 toward 15 dB and move the held
       level and the detector step.
     - would reopen met rows
     - The detector is sized for S21 from 11 to 17 dB with the step taken
       at both ends.
     - Bench detector takes the step at 35.5 and 70.8 mV at rfout. The step is 26.6 mV at the low end at ss_hot and 104.7 mV at the high end (CI run), and the held level stays at 0.16 V or more at ss_cold after the high-end step.
   * - 41
     - The new runs add 30 to 40 minutes of CI at the old cost per run.
     - breaks the 30-minute aim
     - A budget per run, the waves added up, any overrun stated.
     - The CI run of commit 17dec26 took 42.7 minutes; the README's Time section gives each bench's runs and the overrun.
   * - 42
     - Re(Zin) of 60 ohm spreads S11 over the codes only 6.7 to 7.6 dB, and
       far codes cannot meet s11_cal under a 5 % detune.
     - blocks match_authority
     - Re(Zin) within 42 to 58 ohm; only the chosen code is judged under a
       detune.
     - Not built yet: it comes with the revised cores.
