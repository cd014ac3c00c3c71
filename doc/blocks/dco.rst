dco
===

1. Design
---------

The DCO is a three-stage inverter ring (n1, n2, n3) whose stages are starved
from both rails. Each stage has its own footer bank between the source of its
nfet and vss, and its own header bank between the source of its pfet and vdda.
A bank holds one always-on device of nfin=26 and five slices of nfin=4, 8, 16,
32 and 64, all at L=96n, switched by band0 to band4 (the header slices through
a local inverter per band bit). The drive of a stage therefore grows linearly
with the band code. Per-stage banks keep the rails of the three stages apart,
so every node still swings close to the rails between transitions.

The band code also switches one MOS capacitor per bit on each ring node
(pfet of nfin=4, 8, 16, 32 and 64 at L=42n, gate on the node, source and drain
on bandb). A band bit at 1 turns that channel off, so the node capacitance
falls while the drive rises. This makes the low bands steeper and keeps the
fine step in % within 12% across the bands. At L=42n a fin gives twice the
on-state capacitance of L=21n for the same off-state overhead, which widens
the range at both ends.

Two banks of pfet MOS capacitors at L=36n on n2 set the frequency within a
band. The fine bank has eight binary bits of nfin=4 to 512. The tracking bank
below it has four binary bits of nfin=1 to 8, so its unit is exactly one
quarter of the fine unit and one fine LSB equals four tracking LSB. Every bit
is driven by a local inverter of one fin per four capacitor fins (at least
one), so the kick-back of the ring does not move the capacitor's source and
drain. Tracking bit 2 and fine bit 0 are the same device with the same
driver, so a carry that moves the fine code up by one and the tracking code
down by four leaves the ring unchanged. A bit at 1 turns its channel off, so
the band, fine and tracking codes all raise the frequency.

The ring inverters are nfin=176 at L=21n. They are mostly their own load, and
fewer fins than the 192 of a plain scaling raise the top band at ss_hot. At
160 fins the top band at ff_cold reached 15.9 GHz, where the divider missed
its count at N = 13, and 176 fins bring it to 15.3 GHz. At L=42n the top
band fell below 6.5 GHz at ss_hot, so the ring stays at the minimum length. The banks, which set the current and so most of the flicker noise,
are at L=96n. The cell draws about 0.49 mW at 6.5 GHz at tt, 3.5 times the
first cell, for a lower thermal noise.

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
track3..track0  in     tracking code, binary, 1 = vdda, higher is faster,
                       one LSB is a quarter of a fine LSB, mid code 8
ck_div          out    to the divider's first TSPC cell and the retimer
ck_out          out    to the output buffer's first stage
==============  =====  ==================================================

The cell holds 109 transistors: 6 in the ring, 36 in the banks, 15 band
capacitors, 8 fine capacitors, 4 tracking capacitors, 34 in the code
inverters and 6 in the output buffers.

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
``python3 benches/dco.py --corner CORNER``, and with wire=2 from the same
command with ``SIGNOFF_WIRE=2``. Every
point starts from the initial conditions above and is measured over the
rising edges 4 to 9 of ck_div, with the codes driven through 1 kΩ·rscale and
ck_div and ck_out loaded by two and one inverters of nfin=2. The band table
runs every band with fine 0 and track 0 and with fine 255 and track 15, so
fmin is band 0 at fine 0 and track 0 and fmax is band 31 at fine 255 and
track 15. The power is that of the cell alone at the code nearest 6.5 GHz,
with track 8.

The tracking step is the mean LSB across the bank, from track 0 and track 15
at fine 128 (the lock point) at bands 0, 16 and 31. The band table runs at 50
time steps a guessed period, and the tracking and fine MSB points at 100,
because the adaptive step placement moves the frequency by up to 0.012% from
deck to deck at 50 steps and by 0.005% at 100. The tracking step is then good
to about 2%.

The results at single wire loads are given below. They come from the dco
bench in the sign-off run of commit f0312d0, and the same in the run of f548c23 that the datasheet names.

==========================  =======  =======  =======
Figure                      tt       ss_hot   ff_cold
==========================  =======  =======  =======
dco.fmin_ghz                2.081    1.466    2.789
dco.fmax_ghz                10.82    7.427    15.29
dco.overlap_min_pct         35.4     34.3     40.1
dco.fine_step_pct_b0        0.0730   0.0720   0.0795
dco.fine_step_pct_b16       0.0695   0.0663   0.0755
dco.fine_step_pct_b31       0.0679   0.0642   0.0736
dco.track_step_pct_b0       0.0174   0.0173   0.0183
dco.track_step_pct_b16      0.0170   0.0164   0.0185
dco.track_step_pct_b31      0.0169   0.0161   0.0184
dco.track_step_pct_max      0.0174   0.0173   0.0185
dco.fine_msb_step_pct       0.071    0.067    0.078
band and fine at 6.5 GHz    16, 136  28, 165  9, 132
dco.power_mw                0.491    0.396    0.615
==========================  =======  =======  =======

The results with doubled wire loads, from the same run, are given below. The
range keeps more than 10% margin at both ends at every corner (fmin at most
2.95 GHz, fmax at least 7.15 GHz).

==========================  =======  =======  =======
Figure, wire=2              tt       ss_hot   ff_cold
==========================  =======  =======  =======
dco.fmin_ghz                2.079    1.463    2.786
dco.fmax_ghz                10.78    7.401    15.25
dco.overlap_min_pct         35.6     34.4     40.2
dco.fine_step_pct_max       0.0731   0.0720   0.0795
dco.track_step_pct_b0       0.0173   0.0175   0.0190
dco.track_step_pct_b16      0.0169   0.0163   0.0185
dco.track_step_pct_b31      0.0170   0.0161   0.0185
dco.track_step_pct_max      0.0173   0.0175   0.0190
band and fine at 6.5 GHz    16, 140  29, 135  9, 135
dco.power_mw                0.495    0.407    0.619
==========================  =======  =======  =======

The bench simulates about 75 points on 115 transistors (the cell and its
three load inverters). In the sign-off run it took 186 to 206 CPU s a
corner. The band table runs at 50 time steps a guessed period with a longest
step of 8 ps. Raising the longest step from 5 to 8 ps took 6% of the time
points off at tt and 13% at ss_hot.

The supply pushing is measured at the code nearest 6.5 GHz, with the
tracking code at 8. Two points are run with vdda 5 mV below and 5 mV above
the corner's supply, and the figure is the change of frequency over those
10 mV in % of the mean of the two points. Only the Vdda source of the deck
moves, and it is written as a number so that it holds under a sign-off
header too. The cell and its three load inverters, which share vdda in the
analog top, move with it. The code inputs stay at the corner's supply,
because they come from the logic. The figures below come from
``python3 benches/dco.py --corner CORNER`` on the working tree of
2026-12-23 (schematic netlists, single wire loads). The same runs repeated
every figure of the first table of this section to its last digit. The
pushing at each corner is given below.

==============================  =============  =============  =============
Figure                          tt             ss_hot         ff_cold
==============================  =============  =============  =============
band and fine at 6.5 GHz        16, 136        28, 165        9, 131
vdda of the two points, V       0.695, 0.705   0.660, 0.670   0.730, 0.740
frequency at the two, GHz       6.415, 6.593   6.417, 6.598   6.424, 6.577
supply gain K_v, GHz/V          17.9           18.1           15.3
dco.pushing_pct_per_10mv        2.75           2.78           2.35
==============================  =============  =============  =============

The two points run at 100 time steps a guessed period and took 4.9, 4.8 and
3.8 CPU s at tt, ss_hot and ff_cold, against 111, 111 and 105 s for the
whole bench. When the code inputs move with vdda, as they would if the logic
shared the supply, the pushing rose to 3.10, 3.21 and 2.59% per 10 mV at the
same codes (dco point runs with the corner's vdd moved as a whole, outside
the bench). The likely path is the band bits, which drive the gates of the
footer slices directly.

The carries the loop makes near lock were run at band 16 (``--carry``, 200
time steps a period) on the cell with ring inverters of 160 fins, before
they went to 176, and are given below. A fine LSB carry moves the fine
code from 128 to 129 and the tracking code from 12 to 8. A fine MSB carry
moves the fine code from 127 to 128 and the tracking code from 8 to 4. The
local fine step is the mean over fine codes 120 to 136 at track 8.

=================================  ========  ========  ========
Figure (band 16, fine 128)         tt        ss_hot    ff_cold
=================================  ========  ========  ========
tracking step, % of f a code       0.01764   0.01684   0.01911
fine LSB carry, % of f             0         0         0
fine MSB carry, % of f             +0.0065   +0.0051   +0.0102
local fine step, % of f            0.0691    0.0662    0.0748
fine step / tracking step          3.92      3.93      3.91
=================================  ========  ========  ========

The LSB carry is exact because tracking bit 2 and fine bit 0 are the same
device with the same driver. The MSB carry is the fine bank's own error at
code 128, 0.30 to 0.53 of a tracking LSB. The local fine step spans that
carry, which lowers its ratio to the tracking step.

The frequency at three fine codes for five bands at tt is given below (GHz,
transistors, tt, ``--table``, on the cell with ring inverters of 160 fins). Fine 0 runs with track 0, fine 128 with track
8 and fine 255 with track 15.

=====  ======  ========  ========
Band   fine 0  fine 128  fine 255
=====  ======  ========  ========
0      2.183   2.363     2.643
8      4.326   4.681     5.211
16     6.221   6.731     7.470
24     7.967   8.619     9.546
31     9.411   10.18     11.26
=====  ======  ========  ========

The crossings of the corner ranges (``make crossings``, the dco bench at
each crossing on the present cell) are listed in the corner crossings
document. Every DCO row was met there, with the smallest band overlap of
25.3% at slow and cold, the highest fmin of 2.788 GHz at fast transistors
with slow passives and the lowest fmax of 7.434 GHz at slow and hot with
fast passives. The tracking step reached 0.0197% of f at fast and hot at low
supply.

The tuning curves of the three corners (every band at both fine ends) are
drawn below by ``benches/dco_plot.py`` from the dco bench's points of the
sign-off run at tt, ss_hot and ff_cold with single wire loads (``make
dco-plot`` runs the bench and the script by hand).

.. image:: ../dco_tuning.png
   :width: 640

4. Limitations
--------------

The band steps are linear in drive, not geometric. At tt a step is 13% at
band 0 and falls to 2.2% at band 30, so the fine range must cover the
largest step. The fine LSB is 0.064 to 0.080% of f (sign-off run), so the
loop tracks on the tracking bank, whose step is 0.016 to 0.019% of f at the
three corners. The band step figures are from the cell with ring inverters of
160 fins.

The fine characteristic is convex (about 40% of the range below code 128 and
60% above), so the fine gain near the lock point must be taken from the
fitted curve and not from the end points. At band 16 at tt the LSB is
0.054% of f at codes 3 to 4 and 0.069% near code 128.

The tracking step is measured across the whole bank. Its bits 0 and 1 have
one-fin inverters, stiffer than one fin per four capacitor fins, so they may
weigh a little more than a quarter and an eighth of bit 2. A single tracking
LSB (0.017% of f) is below what the bench resolves in one pair of runs.

With 1.05 fF more on every net (wire=8) the top at ss_hot fell from 7.74 to
7.53 GHz (2.6%) on the cell with ring inverters of 160 fins, so the range
margin does not rest on the 0.15 fF wire estimate.

The ring runs from vdda without a regulator, so every 10 mV on vdda moves
the frequency by 2.4 to 2.8% (section 3). The effect of supply noise through
the loop is given in the noise block description.

Noise was not simulated in this bench. The noise analysis uses BSIM-CMG
default flicker parameters, because the model cards hold none.
