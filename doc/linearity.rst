Linearity record
================

The linearity record drives the whole circuit with two tones at 2.40 and
2.48 GHz at every tuning code and at six levels from -40 to -15 dBm a tone,
and puts the IIP3 of the real-number model beside each code. It is too long
for CI, so you run it as a make target:

.. code-block:: none

   make linearity LINEARITY_CORNER=tt

The target runs the bench ``linearity`` through ``signoff sim`` with no
mismatch and writes its log to ``build/linearity/CORNER.log``. lna_core and
tune_gm are simulated from their extracted layouts and the other blocks from
their schematics. Each transient lasts 25 ns at a 5 ps step, and the tones
are read over the last 12.5 ns, one period of the 80 MHz spacing. The IIP3 at
a level is taken from the worse of the lower and upper third-order product,
and the model column is the committed parameter set of the same corner.

Results at tt
-------------

One run at tt (1.20 V, 27 C), cores extracted, took 2,468 processor seconds
and 16 minutes on three ngspice processes. Every figure is in dBm, available
power per tone at the intercept. The IM3 slope column gives the range of the
worse product's slope over the five steps between levels, in dB/dB.

==== ===== ======= ======= ======= ======= ======= ======= ============
Code Model -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm IM3 slope
==== ===== ======= ======= ======= ======= ======= ======= ============
0    +2.65 +2.67   +2.71   +2.70   +2.79   +2.99   +0.19   2.88 to 4.04
1    +2.64 +2.63   +2.67   +2.67   +2.75   +2.95   +0.15   2.88 to 4.04
2    +2.64 +2.61   +2.65   +2.65   +2.73   +2.93   +0.12   2.88 to 4.04
3    +2.63 +2.60   +2.64   +2.63   +2.72   +2.93   +0.09   2.88 to 4.05
4    +2.63 +2.59   +2.64   +2.63   +2.72   +2.91   +0.07   2.88 to 4.05
5    +2.62 +2.59   +2.65   +2.64   +2.73   +2.92   +0.05   2.88 to 4.06
6    +2.62 +2.61   +2.67   +2.66   +2.75   +2.93   +0.03   2.88 to 4.07
7    +2.62 +2.63   +2.69   +2.69   +2.77   +2.94   +0.00   2.88 to 4.09
8    +2.61 +2.66   +2.72   +2.72   +2.80   +2.96   -0.02   2.88 to 4.10
9    +2.61 +2.68   +2.75   +2.74   +2.83   +2.98   -0.02   2.88 to 4.11
10   +2.61 +2.70   +2.77   +2.76   +2.85   +3.00   -0.02   2.88 to 4.12
11   +2.61 +2.71   +2.79   +2.78   +2.86   +3.01   -0.02   2.88 to 4.13
12   +2.61 +2.73   +2.80   +2.80   +2.88   +3.02   -0.03   2.88 to 4.13
13   +2.61 +2.74   +2.82   +2.81   +2.90   +3.04   -0.03   2.88 to 4.14
14   +2.61 +2.75   +2.83   +2.83   +2.91   +3.05   -0.03   2.88 to 4.14
15   +2.60 +2.76   +2.85   +2.84   +2.92   +3.06   -0.03   2.88 to 4.15
==== ===== ======= ======= ======= ======= ======= ======= ============

From -40 to -20 dBm a tone the intercept stays within 0.35 dB at every code,
so the model's single gate intercept holds over that range. The model lies
within 0.24 dB of the transistors at -30 dBm at every code (the bench's
model_iip3_gap_db). It lies below them at 14 of the 16 codes, because its
gate intercept is the least of codes 0, 7 and 15.

Misses
------

Between -20 and -15 dBm a tone the IM3 slope is 4.04 to 4.15 dB/dB at every
code, off 3 by more than the 0.5 dB/dB that the row im3_slope of the model
bench accepts (16 misses, bench figure slope_misses). The intercept read at
-15 dBm falls to -0.03 to +0.19 dBm. The output stage starts to compress
there, so the model does not describe the circuit at -15 dBm a tone and
above, and you should not use its IIP3 to predict products of tones that
strong.

The record has been run at tt only. The other corners (ss_hot, ss_cold and
ff_cold) have not been run.
