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
* the limit cycle of the tracking gear, from the noiseless loop model run at
  the largest fine step near the lock code.

The budget (bbpll/noise.py) linearises the detector with a gain set by the
timing error it sees, high-passes the DCO noise by the loop's error transfer,
low-passes the detector noise by its closed-loop transfer, adds the limit
cycle as measured and integrates each part over the band. The parts are added
as root sum of squares.

2. Method
---------

2.1 Lock code and fine steps
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The band whose fine code 128 lies nearest 6.5 GHz is found by bisection over
DCO point runs, and the fine code by one secant step. One transient then
steps the fine code through the nine codes around it. Each code is held for
six cycles and its last four periods are timed, which gives the eight steps
that the loop crosses near its lock code. The tracking gear's limit cycle
spans four codes, and temperature and supply move the lock code further, so
the window is four codes each side. Any such window holds one carry into
bit 3 or above, where a slip in the weight of a low bit shows.

2.2 Impulse sensitivity
^^^^^^^^^^^^^^^^^^^^^^^

The DCO runs at its lock code with the loads of the dco bench. Small charge
kicks are injected into n1, n2 and n3 in turn, twelve phases on each node,
36 kicks in one transient. The kick parameters are listed below.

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

The loop model runs noiseless in the tracking gear, started by PRESET in lock
at N = 26 with the codes of section 2.1. Its DCO band steps by the largest
fine step of section 2.1 at every code, because the design review (R8, V1)
holds the jitter budget at the largest fine step. The divider delay (40 ps)
and the detector balance point (0 ps) are nominal, because they move the mean
phase error and not the limit cycle. Each run lasts 130 reference cycles
after the start at 10 steps a DCO cycle, and the phase error of the last 90
is kept.

The limit cycle changes by about a factor of two with the point where
6.5 GHz falls between two fine codes, and that point moves with temperature
and supply while the loop tracks. The bench therefore runs eight lock points,
an eighth of a code apart, and takes the worst as the quantisation part.

2.6 Budget
^^^^^^^^^^

The tracking gear is linearised with one update a reference cycle. The loop
parameters are listed below.

=============================  ==========================================
Parameter                      Value
=============================  ==========================================
proportional gain beta_t       1 LSB per decision
integral gain alpha_t          1/16 LSB per decision
latency                        one reference cycle
fine step                      largest step of section 2.1
detector gain                  sqrt(2/pi)/sigma
=============================  ==========================================

sigma is the rms of the timing error that the detector sees: the DCO and
detector noise through the error transfer, integrated from 1 kHz to 125 MHz,
and the limit cycle. It depends on the gain that it sets, so the bench
iterates until it changes by less than one part in 10^9.

3. Results
----------

The figures below come from one run of ``python3 benches/noise.py --corner
CORNER`` at each corner, on the schematic netlists (no layout exists) and the
loop model. They are estimates from simulated sensitivities and device noise.

===============================  =========  =========  =========
Figure                           tt         ss_hot     ff_cold
===============================  =========  =========  =========
band, fine at 6.5 GHz            16, 142    31, 128    8, 158
fine_step_pct_max                0.081      0.073      0.097
fine_step_pct_min                0.041      0.031      0.053
isf_rms_n1_ps_per_fc             3.69       4.10       3.53
isf_rms_n2_ps_per_fc             3.95       4.35       3.78
isf_rms_n3_ps_per_fc             4.83       5.36       4.66
dco_free_dbc_1mhz                -77.6      -76.5      -77.9
dco_flicker_corner_mhz           0.041      0.031      0.046
detector_sigma_ps                0.016      0.035      0.027
dco_thermal_ps                   2.01       2.31       1.93
dco_flicker_ps                   0.11       0.11       0.11
detector_ps                      0.011      0.025      0.020
quantisation_ps                  5.98       5.43       7.16
quantisation_best_ps             3.05       2.77       3.65
jitter_ps                        6.31       5.90       7.41
loop_bandwidth_mhz               42.4       41.2       43.2
cpu_s                            193        192        184
===============================  =========  =========  =========

Each corner simulates 4.56 us, of which 4.52 us are the eight limit-cycle
runs of the loop model and the rest transistor transients. The largest
transistor deck holds 103 devices (the DCO with its three load inverters).

The jitter row (5 ps) fails at every corner, and the limit cycle alone
exceeds it at its worst lock point, as design review V1 found. At its best
lock point the limit cycle is 2.8 to 3.7 ps. The DCO's thermal noise,
high-passed by a loop of about 42 MHz, is the second part. Flicker noise with
the default parameters has its corner near 40 kHz, and the detector is
negligible.

The limit cycle scales with the fine step at about 74 ps rms per % of f.
With the DCO noise of today's ring, the largest fine step crossed must stay
below about 0.060% of f at every corner for 5 ps, and below about 0.044% for
the stretch goal of 4 ps.

The plot below shows the phase noise by source at ff_cold, the worst corner,
from the run of the table (``python3 benches/noise_plot.py --corner
ff_cold``). The limit cycle is the periodogram of its worst run.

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

5. Fault dco_fine_weight
------------------------

The fault (tests/cases/faults/dco_fine_weight.patch) draws the fine bit 2
capacitor with the weight of bit 1. Carries into bit 2 then step down, and
carries above it step by about twice the largest nominal step. The bench was
run once at ss_hot on a patched copy of the tree, with the results below.

==============================  ==========  ===========
Figure at ss_hot                nominal     with fault
==============================  ==========  ===========
fine code at 6.5 GHz            128         126
fine_step_pct_max               0.073       0.137
fine_step_pct_min               0.031       -0.074
quantisation_ps                 5.43        10.25
jitter_ps                       5.90        10.50
==============================  ==========  ===========

The fault has no entry in the sign-off configuration, because the jitter row
already fails at every corner without it, so it cannot turn a passing row
into a failing one.

6. Limitations
--------------

The noise of the divider, retimer, output buffer and reference is not
simulated. Noise that reaches all three ring nodes through a shared code node
(the band and fine inverters) is counted as independent at each node, and
the parametric modulation of the fine capacitors by the noise of their
drivers is not seen by .noise at a frozen bias point. The limit cycle assumes
one uniform fine step, the largest in the window, at every code. The
linearised detector treats the limit cycle as if it were noise.
