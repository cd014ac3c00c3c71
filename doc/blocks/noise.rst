noise
=====

1. Design
---------

The noise bench estimates the integrated jitter of the locked loop at
6.5 GHz (N = 26) from 100 kHz to 125 MHz. ngspice has no periodic noise
analysis and its devices are silent in transient, so the figure is an
estimate built from simulated sensitivities and device noise, not the jitter
of a simulated waveform. Every device noise figure comes from the BSIM-CMG
default noise parameters, because the ASAP7 model cards hold none.

Three sources are combined, each simulated at the corner of the run:

* thermal and flicker noise of the DCO's transistors, from .noise at frozen
  bias points of the oscillation, weighted by the impulse sensitivity
  function (ISF) of the ring node that each device drives;
* the detector's input-referred noise, turned into timing noise by the slope
  of its input edge;
* the limit cycle of the fine tracking gear, from the noiseless loop model
  run at the largest tracking step near the lock code.

The budget (bbpll/noise.py) linearises the detector with a gain set by the
timing error it sees, high-passes the DCO noise by the loop's error transfer,
low-passes the detector noise by its closed-loop transfer, adds the limit
cycle as measured and integrates each part over the band. The parts are added
as root sum of squares.

2. Method
---------

2.1 Lock code, fine and tracking steps
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The band whose fine code 128 lies nearest 6.5 GHz is found by bisection over
DCO point runs, and the fine code by one secant step. One transient then
steps the fine code through the nine codes around it, with the tracking code
at its middle (8). Each code is held for six cycles and its last four periods
are timed. A second transient steps the tracking code from 4 to 12 at the
lock code in the same way, which gives the eight tracking steps that the
fine tracking gear crosses in lock. Its limit cycle spans four codes (6 to
9), so the window covers it with two codes either side. The fine steps are
printed for the record, because in lock the fine code moves only when the
tracking code overflows.

2.2 Impulse sensitivity
^^^^^^^^^^^^^^^^^^^^^^^

The DCO runs at its lock code with the loads of the dco bench. Small charge
kicks are injected into n1, n2 and n3 in turn, eight phases on each node,
24 kicks in one transient. The kick parameters are listed below.

=======================  =============================================
Parameter                Value
=======================  =============================================
charge                   0.1 fC, sign alternating from kick to kick
pulse                    triangular current, 3 ps base
spacing                  two DCO cycles, first kick after six cycles
time step                100 steps a cycle, trap
=======================  =============================================

A reference run holds the same current sources at zero, so both runs take
the same time steps up to the first kick. The shift caused by each kick is
the change in the mean delay of the rising and falling ck_div edges, against
the reference run, from one cycle after the kick to just before the next.
The phase of each kick is measured against the last rising ck_div edge of the
kicked run itself. The ISF h of a node is this shift over the kick charge, in
s/C, positive when the edges come later.

2.3 Device noise at the bias points
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At each kick's phase the three ring node voltages of the reference run are
held through 0.1 Ω (scaled by rscale), and .noise runs from 1 kHz to 1 GHz
with a 1 A probe into the kicked node. The starved rails and code nodes find
their own DC point, so the noise of a header or footer reaches the ring node
through the ring device that conducts at that phase. Each device's
contribution is divided by the node impedance (onoise over inoise) and fitted
as flicker/f + white. The runs use the default sparse solver, because KLU
breaks .noise.

The rate of excess time dx/dt is summed over the devices d of each node,
with the cycle mean taken over the kick phases:

.. math::

   S_y(f) = \sum_d \langle h^2 B_d \rangle
          + \frac{1}{f} \sum_d \langle s_d \, h \sqrt{A_d} \rangle^2,
   \qquad
   S_x(f) = \frac{S_y(f)}{(2 \pi f)^2}

B_d is the white and A_d the flicker coefficient of device d at each phase.
Flicker noise is taken as one slow process that scales a device's current,
so its amplitude carries the sign s_d of the current it adds to the node
(+1 for a pfet, -1 for an nfet) and the cycle mean is taken before squaring.

2.4 Detector
^^^^^^^^^^^^

The bbpd is held in evaluation (ref high, div and divb at mid-rail, outa and
outb forced to 0.8 vdd through 0.1 Ω), and .noise refers its own devices'
noise at the differential output to div. A short transient of one balanced
decision, with div and divb driven through inverters of nfin=2 from 20 ps
ramps as in the detector bench, gives the slope of div at mid-rail and the
integration window, from the ref crossing until the first output has fallen
to 0.65 vdd. The white part is sampled with a noise bandwidth of one over
twice the window, and a volt at div is reached in one over twice the slope
because div and divb move in opposite senses.

2.5 Limit cycle
^^^^^^^^^^^^^^^

The loop model runs noiseless in the fine tracking gear, started by PRESET in
lock at N = 26 with the codes of section 2.1 and PRESET.settled set, so that
the coarse tracking gear is skipped. Its DCO steps by the largest tracking
step of section 2.1 at every tracking code (four to a fine code), because the
design review (R8, V1) holds the jitter budget at the largest step. The
divider delay (40 ps) and the detector balance point (0 ps) are nominal,
because they move the mean phase error and not the limit cycle. Each run
lasts 100 reference cycles after the start at 10 steps a DCO cycle, and the
phase error of the last 60 is kept. The run fails if the fine code or the
band moves.

The limit cycle changes by about a factor of two with the point where
6.5 GHz falls between two tracking codes, and that point moves with
temperature and supply while the loop tracks. The bench therefore runs eight
lock points, an eighth of a code apart, and takes the worst as the
quantisation part.

2.6 Budget
^^^^^^^^^^

The tracking gear is linearised with one update a reference cycle. The loop
parameters are listed below.

=============================  ==========================================
Parameter                      Value
=============================  ==========================================
proportional gain beta_t       1 tracking LSB per decision
integral gain alpha_t          1/16 tracking LSB per decision
latency                        one reference cycle
code step                      largest tracking step of section 2.1
detector gain                  sqrt(2/pi)/sigma
=============================  ==========================================

sigma is the rms of the timing error that the detector sees: the DCO and
detector noise through the error transfer, integrated from 1 kHz to 125 MHz,
and the limit cycle. It depends on the gain that it sets, so the bench
iterates until it changes by less than one part in 10^9.

3. Results
----------

The figures below come from the noise bench of the sign-off run of commit
f0312d0 at each corner, and the same in the run of f548c23 that the datasheet names, on the schematic
netlists (no layout exists) and the loop model. They are estimates from
simulated sensitivities and device noise.

===============================  =========  =========  =========
Figure                           tt         ss_hot     ff_cold
===============================  =========  =========  =========
band, fine at 6.5 GHz            16, 135    29, 128    9, 131
fine_step_pct_max                0.071      0.072      0.076
track_step_pct_max               0.0218     0.0193     0.0238
track_step_pct_min               0.0114     0.0079     0.0076
track_step_pct_mean              0.0171     0.0156     0.0181
isf_rms_n1_ps_per_fc             0.94       1.10       0.84
isf_rms_n2_ps_per_fc             1.00       1.16       0.89
isf_rms_n3_ps_per_fc             1.25       1.50       1.16
dco_free_dbc_1mhz                -83.6      -81.9      -84.0
dco_flicker_corner_mhz           0.043      0.030      0.047
detector_sigma_ps                0.016      0.035      0.027
dco_thermal_ps                   1.02       1.27       0.96
dco_flicker_ps                   0.06       0.06       0.06
detector_ps                      0.010      0.021      0.018
quantisation_ps                  1.61       1.43       1.76
quantisation_best_ps             0.82       0.73       0.90
jitter_ps                        1.91       1.91       2.01
loop_bandwidth_mhz               37.4       31.9       39.1
cpu_s                            203        221        229
===============================  =========  =========  =========

Each corner simulates 4.57 us, of which 4.52 us are the eight limit-cycle
runs of the loop model and the rest transistor transients. The largest
transistor deck holds 115 devices (the DCO with its three load inverters).

The jitter row (5 ps) and its stretch goal (4 ps) are met at every corner.
The limit cycle of the tracking step and the DCO's thermal noise are of the
same size. On the first cell, with the tracking gear on the fine code, the
limit cycle was 5.4 to 7.2 ps and the thermal part 1.9 to 2.3 ps (6.31, 5.90
and 7.41 ps in all). The present ring, with banks four times and inverters
3.7 times wider than before, gained 5 to 6 dB at 1 MHz. Flicker noise with
the default parameters has its corner near 40 kHz, and the detector is
negligible. The tracking steps in the window of section 2.1 range more
widely than the dco bench's mean step of 0.016 to 0.019%, and the budget
takes the largest.

The plot below shows the phase noise by source at ff_cold, the corner of the
largest jitter, from the noise bench of the same sign-off run (``python3
benches/noise_plot.py --corner ff_cold --summary`` on its noise_summary.json).
The limit cycle is the periodogram of its worst run.

.. image:: ../phase_noise_ff_cold.png

4. Runs outside CI
------------------

The ISF and bias-point settings were checked once at tt against finer
settings, as shown below. Each row changes one setting of the bench.

=======================================  ===================  ============
Run                                      L(1 MHz), dBc/Hz     CPU, s
=======================================  ===================  ============
bench settings                           -77.57               68
200 steps a cycle                        -77.66               135
kicks three cycles apart                 -77.57               106
kick charge 0.05 fC                      -77.56               80
16 phases a node (48 kicks)              -77.59               103
=======================================  ===================  ============

The rms sensitivity of each node moved by less than 2% in every row. The
limit cycle was run once at ss_hot at 50 steps a DCO cycle against the
bench's 10, at two lock points, and agreed within 0.001 ps.

5. Faults in the DCO weights
----------------------------

The fault dco_track_weight (tests/cases/faults/dco_track_weight.patch) draws
the tracking bit 0 capacitor with the fine unit (nfin=4) instead of the
tracking unit (nfin=1). Every step that sets bit 0 then moves the DCO by
about four tracking steps and every step that clears it falls back by about
two. The fault dco_fine_weight (tests/cases/faults/dco_fine_weight.patch)
draws the fine bit 2 capacitor with the weight of bit 1. The bench was run
once at tt on a patched copy of the tree for each, on the cell with ring
inverters of 160 fins, with the results below. The sign-off run plants
dco_track_weight at every corner (datasheet).

==============================  ==========  ================  ================
Figure at tt                    nominal     dco_track_weight  dco_fine_weight
==============================  ==========  ================  ================
fine code at 6.5 GHz            130         131               128
fine_step_pct_max               0.072       0.071             0.201
fine_step_pct_min               0.067       0.067             -0.056
track_step_pct_max              0.0220      0.0729            0.0218
track_step_pct_min              0.0112      -0.0417           0.0116
quantisation_ps                 1.63        5.39              1.61
jitter_ps                       1.95        5.49              1.93
==============================  ==========  ================  ================

dco_track_weight fails the jitter row and stands in the sign-off
configuration. dco_fine_weight no longer moves the jitter row, because the
fine code moves only when the tracking code overflows, and the tracking bank
spans two fine codes either way of its middle, more than the largest fine
step error of the slip. No row of the specification bounds the fine steps,
so it stands in signoff/pending as a fault that no row catches.

6. Limitations
--------------

The noise of the divider, retimer, output buffer and reference is not
simulated. Noise that reaches all three ring nodes through a shared code node
(the band and fine inverters) is counted as independent at each node, and
the parametric modulation of the fine capacitors by the noise of their
drivers is not seen by .noise at a frozen bias point. The limit cycle assumes
one uniform tracking step, the largest in the window, at every code, and no
tracking overflow. The
linearised detector treats the limit cycle as if it were noise.
