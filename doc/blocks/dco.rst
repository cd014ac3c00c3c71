dco
===

1. Design
---------

The DCO is a three-stage inverter ring (n1, n2, n3) whose stages are starved
from both rails. Each stage has its own footer bank between the source of its
nfet and vss, and its own header bank between the source of its pfet and vdda.
A bank holds one always-on device of nfin=7 and five slices of nfin=1, 2, 4, 8
and 16, all at L=96n, switched by band0 to band4 (the header slices through a
local inverter per band bit). The drive of a stage therefore grows linearly
with the band code. Per-stage banks keep the rails of the three stages apart,
so every node still swings close to the rails between transitions.

The band code also switches one MOS capacitor per bit on each ring node
(pfet, gate on the node, source and drain on bandb). A band bit at 1 turns
that channel off, so the node capacitance falls while the drive rises. This
makes the low bands steeper and balances the fine step in % across the bands.

The fine bank is eight pfet MOS capacitors of nfin=1 to 128 at L=36n, all on
n2 so that their weights stay binary. Each bit is driven by a local inverter of
one fin per four capacitor fins, so the kick-back of the ring does not move the
capacitor's source and drain. A fine bit at 1 turns its channel off, so fine
code 255 is the fastest and the band and fine codes both raise the frequency.

The ring inverters are nfin=48 at L=21n. At twice the minimum length the
ring's own delay took half of the top-band period, and the band range could
then not be reached without band steps of 15% or more. The banks, which set
the current and so most of the flicker noise, are at L=96n.

n1 drives a tap inverter (nfin=4), which restores the swing and feeds the two
output drivers (nfin=4) of ck_div and ck_out. Both outputs are in phase with
n1 and swing rail to rail.

The pins of the cell are listed below.

==============  =====  ==================================================
Pin             Dir    Description
==============  =====  ==================================================
vdda            in     0.7 V supply
vss             in     ground
band4..band0    in     band code, binary, 1 = vdda, higher is faster
fine7..fine0    in     fine code, binary, 1 = vdda, higher is faster
ck_div          out    to the divider's first TSPC cell and the retimer
ck_out          out    to the output buffer's first stage
==============  =====  ==================================================

The cell holds 97 transistors: 6 in the ring, 36 in the banks, 15 band
capacitors, 8 fine capacitors, 26 in the code inverters and 6 in the output
buffers.

2. Start-up
-----------

The ring's DC point is metastable, so a transient needs a kick. The benches
give the following initial conditions, with the instance named X1, and run
the transient with uic.

.. code-block:: text

   .ic v(X1.n1)=0 v(X1.n2)={vdd} v(X1.n3)=0

The codes must be settled at time zero (static sources, or inverters that
start from a DC point).

3. Results
----------

The figures below come from the schematic (transistors) with
``python3 benches/dco.py --corner CORNER``. Every point starts from the
initial conditions above and is measured over the rising edges 4 to 9 of
ck_div, with the codes driven through 1 kΩ·rscale and ck_div and ck_out
loaded by two and one inverters of nfin=2. The power is that of the cell
alone at the code nearest 6.5 GHz.

==========================  =======  =======  =======  ===========
Figure                      tt       ss_hot   ff_cold  tt, wire=2
==========================  =======  =======  =======  ===========
dco.fmin_ghz                2.248    1.569    3.069    2.235
dco.fmax_ghz                10.33    7.081    14.62    10.22
dco.overlap_min_pct         42.3     41.0     47.2     42.6
dco.fine_step_pct_b0        0.074    0.073    0.081    0.074
dco.fine_step_pct_b16       0.068    0.065    0.074    0.068
dco.fine_step_pct_b31       0.065    0.061    0.070    0.065
dco.fine_msb_step_pct       0.057    0.042    0.043    0.052
band and fine at 6.5 GHz    16, 142  30, 160  8, 159   16, 155
dco.power_mw                0.139    0.116    0.167    0.142
dco.cpu_s                   106      111      114      79
==========================  =======  =======  =======  ===========

The bench simulates 117 to 220 ns over 67 to 70 points on 103 transistors
(the cell and its three load inverters).

The crossings of the corner ranges were run at their critical points only
(band 0 and 1 at both fine ends, band 31 at fine 255), as shown below.

==============================  ========  ========  ==============
Case                            fmin GHz  fmax GHz  overlap 0-1 %
==============================  ========  ========  ==============
ss, 0.665 V, 0 C                1.696     7.496     31.7
ff, 0.665 V, 110 C              2.280     10.94     50.1
ss_hot with passives at 0.85    1.572     7.108     40.9
ff_cold with passives at 1.15   3.065     14.56     47.3
==============================  ========  ========  ==============

The frequency at three fine codes for five bands at tt is given below
(GHz, transistors, tt, ``--table``).

=====  ======  ========  ========
Band   fine 0  fine 128  fine 255
=====  ======  ========  ========
0      2.248   2.431     2.716
8      4.243   4.578     5.074
16     5.974   6.436     7.099
24     7.520   8.093     8.897
31     8.757   9.417     10.33
=====  ======  ========  ========

4. Limitations
--------------

The band steps are linear in drive, not geometric. At tt a step is 12% at
band 0 and falls to 1.5% at band 31, so the fine range must cover the
largest step. It spans 17 to 21%, and the fine LSB is 0.065 to 0.075% of f
against the 0.04% of the jitter budget. The band capacitors keep the fine
step within 15% over the bands.

The fine characteristic is convex (about 40% of the range below code 128 and
60% above), so the fine gain near the lock point must be taken from the
fitted curve and not from the end points. The step at the carry from 127 to
128 is positive but about 0.6 of a mean LSB.

Noise was not simulated. The noise analysis will use BSIM-CMG default flicker
parameters, because the model cards hold none.
