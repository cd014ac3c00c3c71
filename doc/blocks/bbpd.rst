bbpd
====

1. Design
---------

The detector is a StrongARM latch evaluated on the rising edge of ref, followed by a NAND SR latch and an output inverter (late). Its two halves are mirror images, and div and divb each enter through one inverter of nfin=2, so the two inputs carry the same load. The inverter on div drives the divb-side input and the one on divb drives the div side, which keeps the polarity of a plain StrongARM.

The pins of the cell are listed below.

=====  ======  ==================================================
Pin    Dir     Description
=====  ======  ==================================================
vdda   supply  0.7 V
vss    supply  ground
ref    in      reference, evaluation on the rising edge
div    in      retimed feedback clock
divb   in      complement of div
late   out     1 when div is still low at the ref rising edge
=====  ======  ==================================================

2. Results
----------

The figures below come from the schematic (transistors) with benches/bbpd.py. decision_ps is the div-minus-ref skew of the rising edges at the cell pins where late flips. A positive value means the detector calls early while div still lags by less than that.

===============  ========  =========  =========  ==============
Figure           tt        ss_hot     ff_cold    tt, wire = 2
===============  ========  =========  =========  ==============
decision_ps      0.43      -0.04      -0.19      0.13
power_uw         0.87      0.87       0.98       1.03
cpu_s            22.5      21.0       23.4       21.2
===============  ========  =========  =========  ==============

Every bisection run had late within 10% of a rail 100 ps after the ref edge, and late held its level up to the next ref edge in the 250 MHz run at every corner. The balance point was found with one set of input drivers (rvt inverters of nfin=2 fed with 20 ps ramps). A slower retimer output edge will move it, and no mismatch was run.

3. Runs outside CI
------------------

The runs below used the same bench once each and are not part of CI. Mismatch was set with delvtrand on every device of the cell, drawn with a 10 mV sigma from seeds 1 to 3.

===========================================  =============
Run                                          decision_ps
===========================================  =============
tt, div drivers nfin=1                       -0.21
tt, div drivers nfin=4                       0.74
ss, 0.665 V, 0 C                             1.42
ff, 0.665 V, 110 C                           -0.99
tt, mismatch seeds 1, 2, 3                   -0.05, -0.53, 0.86
===========================================  =============
