Crossing runs
=============

The specification's ranges cross in ways that the four sign-off corners do
not cover. Each block's shortest bench was run once at each crossing below,
outside CI, with ``make -k -j6 crossings`` (configuration
``crossings/listune.toml``, which adds the crossing corners to the locked
ones). Every run had lna_core and tune_gm extracted and the other blocks on
schematic, no mismatch, on the revision that added the crossing target.
You can repeat them with the same command; the logs land in
``build/crossings/``, and make reports an error for every run whose bench
misses a row.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low (fast and hot at low supply)
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ss_bcs (slow transistors, fast passives)
     - ss
     - 1.08 V
     - 105 C
     - bcs
   * - ff_wcs (fast transistors, slow passives)
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - hot coils
     - ss_hot
     - 1.08 V
     - 105 C
     - wcs, coil resistance times 1.33

Slow and cold (ss_cold) is a sign-off corner, so CI covers it.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - Limit
   * - sparam
     - s21_cal, s11_cal
     - 12.60 dB, -10.97 dB
     - 12.17 dB, -10.91 dB
     - 13.65 dB, -10.93 dB
     - 10 dB, -8 dB
   * - sparam
     - least K, greatest abs(Delta)
     - 3.19, 0.990
     - 3.51, 0.990
     - 2.49, 0.990
     - above 1, below 1
   * - sparam
     - beta_phase
     - 4.8 deg
     - 3.2 deg
     - 3.5 deg
     - 2 deg (missed)
   * - noise
     - nf
     - 3.67 dB
     - 3.62 dB
     - 2.90 dB
     - 4.5 dB
   * - kick
     - ring ratio
     - 3.7e-7
     - 3.6e-7
     - 2.7e-7
     - 0.01
   * - dac
     - error at the sample instant
     - 3.9 %
     - 5.0 %
     - 8.8 %
     - 1 % (missed)
   * - bias
     - worst output error
     - 0.94 %
     - 0.16 %
     - 0.79 %
     - 5 %
   * - detector
     - step for 0.5 dB (39 mV tone)
     - 6.32 mV
     - 6.14 mV
     - 18.97 mV
     - detector_margin 5 or more
   * - offset
     - worst threshold, no mismatch
     - -0.11 mV
     - +0.09 mV
     - -0.36 mV
     -
   * - cosim
     - done after reset
     - 667.4 ns
     - 667.4 ns
     - 667.3 ns
     - 700 ns
   * - calibrate
     - gain, chosen code
     - 12.64 dB, 14
     - 12.21 dB, 15
     - 13.68 dB, 8
     - 10 dB
   * - calibrate
     - band centre, gain loss
     - 3.3 %, 0.012 dB
     - 3.7 %, 0.007 dB
     - 1.8 %, 0.001 dB
     - 5 %, 0.5 dB

With the coil resistance raised by 1.33 at ss_hot, sparam gave s21_cal of
10.91 dB, s11_cal of -12.18 dB, least K 3.61 and beta_phase 8.2 degrees,
noise gave NF 4.07 dB, and calibrate chose code 15 with 11.93 dB of gain and
the band centre 0.2 % from 2.44 GHz. The gain margin is then 0.9 dB.

Gate capacitance and reset release
----------------------------------

The calibrate bench at tt was run with the M1 gate capacitance moved by
+-60 fF (about +-12 % of the 0.5 pF that the device presents with its
overlaps), and with the reset released earlier than the 200 ns of the bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Chosen code
     - Least-S11 code
     - Band centre
     - Gain, gain loss
   * - nominal (200 ns release)
     - 14
     - 15
     - 2.480 GHz (1.6 %)
     - 13.12 dB, 0.004 dB
   * - gate capacitance +60 fF
     - 14
     - 15
     - 2.435 GHz (0.2 %)
     - 12.87 dB, 0.0004 dB
   * - gate capacitance -60 fF
     - 7
     - 0
     - 2.475 GHz (1.4 %)
     - 13.36 dB, 0.004 dB
   * - release at 140 ns
     - 13
     - 15
     - 2.475 GHz (1.4 %)
     - 13.12 dB, 0.003 dB
   * - release at 100 ns
     - 14
     - 15
     - 2.480 GHz (1.6 %)
     - 13.12 dB, 0.004 dB
   * - release at 60 ns
     - 15
     - 15
     - 2.480 GHz (1.6 %)
     - 13.12 dB, 0.005 dB

Less gate capacitance raises the resonance, and the search answers with a
lower code (more positive beta), which lowers it again. More capacitance
keeps code 14, next to the end of the range. An earlier release moves the
chosen code by one or two steps on the flat top of the gain, and done still
comes 665.4 ns after the release, so the gate bias has settled enough by
60 ns after the 20 ns supply ramp.

Misses
------

- ``beta_phase`` misses at every crossing, as it does at ss_hot and ss_cold.
  It stands in ``signoff/pending``.
- ``dac_error`` misses at every crossing. It stands in ``signoff/pending``.
- The detector step fell to 6.1 to 6.3 mV at ff_hot_low and ss_bcs, so
  with the 1.33 mV offset sigma of the offset bench the detector margin
  would have been 4.6 to 4.8 against 5. The detector whose level is zeroed
  in reset was run again at both crossings (``make
  build/crossings/detector.ff_hot_low.log
  build/crossings/detector.ss_bcs.log``): the step is 17.9 mV at
  ff_hot_low and 19.3 mV at ss_bcs (taken at 35.5 and 70.8 mV at rfout,
  the lesser), so the margin over an error sigma of 1.15 mV is 15.6 or
  more, but the step misses the 25 mV of the project's row detector_slope.
  That case stands in ``signoff/pending`` as ``crossing_detector_slope``.
  The ripple there is 0.115 and 0.066 mV, the settling 10.2 ns at both.
- With hot coils at ss_hot the gain keeps 0.9 dB of margin and NF reaches
  4.07 dB against 4.5 dB.
