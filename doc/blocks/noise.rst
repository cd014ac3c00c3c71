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

2.7 Supply noise
^^^^^^^^^^^^^^^^

The supply gain K_v of the DCO is measured at the lock code of section 2.1
with two DCO point runs (the deck of the dco bench, 60 time steps a guessed
period), with vdda 5 mV below and 5 mV above the corner's supply. Only the
Vdda source moves, and the code inputs stay at the corner's supply. Supply
noise then acts as frequency modulation. A supply voltage v at frequency f
gives an excess-time rate of K_v v / f_out and an excess time of
K_v v / (2 pi f f_out), with f_out = 6.5 GHz, which the loop high-passes by
its error transfer |1 - H|^2 as it does the DCO's own noise. The detector
gain and the tracking step are those of the budget of section 2.6.

The supply figures are listed below.

=============================  ================================================
Figure                         Definition
=============================  ================================================
supply_kv_ghz_per_v            K_v from the two point runs
supply_jitter_ps_per_mv        rms timing error from white supply noise of
                               1 mV rms spread evenly over 100 kHz to 125 MHz,
                               integrated over the same band, at the budget's
                               detector gain
supply_tone_ps                 peak timing error from a 1 mV peak tone at
                               50 MHz, K_v A / (2 pi f_m f_out) times
                               |1 - H(f_m)|, at the budget's detector gain
jitter_1mv_supply_ps           total jitter with the white supply noise of
                               1 mV rms added to the budget's sources, with
                               the detector gain solved again
supply_limit_uv                white supply noise over the band (uV rms) at
                               which the total jitter, solved as above,
                               reaches 5 ps, found by bisection to 1%
=============================  ================================================

The first two supply figures are linear in the noise. The last two are not,
because supply noise adds to the timing error that the detector sees, which
lowers its gain and with it the loop bandwidth.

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

The supply figures below come from the same command,
``python3 benches/noise.py --corner CORNER``, on the working tree of
2026-12-23 (schematic netlists and the loop model). They are estimates from
simulated frequencies and the linearised loop.

===============================  =========  =========  =========
Figure                           tt         ss_hot     ff_cold
===============================  =========  =========  =========
supply_kv_ghz_per_v              17.9       18.1       15.2
supply_jitter_ps_per_mv          17.8       18.4       15.1
supply_tone_ps                   12.4       12.0       10.7
jitter_1mv_supply_ps             94         109        63
supply_limit_uv                  191        177        230
loop bandwidth with 1 mV, MHz    1.37       1.19       1.79
===============================  =========  =========  =========

The DCO moves by 2.4 to 2.8% per 10 mV, so 1 mV rms of white supply noise
over the band gives 105 to 125 ps rms in the free-running DCO (K_v v /
(2 pi f_out) times the square root of (1/f1 - 1/f2)/(f2 - f1)). The loop
takes this down to 15 to 18 ps rms at the gain it has in lock. That gain is
set by the 1.9 to 2.0 ps that the detector sees without supply noise,
and with 1 mV it falls, the bandwidth drops from 32 to 39 MHz to 1.2 to
1.8 MHz, and the jitter reaches 63 to 109 ps. The jitter row of 5 ps holds
up to 177 to 230 uV rms of white supply noise over the band, about 16 to
21 nV/sqrt(Hz). The 50 MHz tone lies just above the loop bandwidth, where
|1 - H| peaks at 1.35 to 1.43, so the loop raises it by 2.6 to 3.1 dB over
the 7.5 to 8.9 ps peak of the free-running DCO.

The two point runs took 2 CPU s of ngspice at each corner, and the supply
figures 0.4 to 0.7 s of Python CPU. The whole bench took 79, 77 and 86 CPU s
of ngspice at tt, ss_hot and ff_cold.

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

5. Transient check of the DCO noise
-----------------------------------

The DCO's free-running thermal noise of section 2.3 was checked once by a
second method, a transient of the DCO with seeded noise currents at its ring
nodes. The figures below come from ``make noise-check`` on the working tree
of 2026-12-23, at tt, with NOISE_CHECK_DIR set to a scratch folder. The target
runs the noise bench and then benches/noise_check.py against the bench's
noise_summary.json. Both are transistor-level simulations of the schematic
netlist (no layout exists), with device noise from the BSIM-CMG default
parameters. The check is not part of CI.

5.1 Method
^^^^^^^^^^

The deck holds the DCO with the code drivers and loads of the impulse
sensitivity runs of section 2.2, at the lock code that the noise bench finds
by the same point runs and fine sweep (band 16, fine 135). A noise current is
injected into each of n1, n2 and n3. A noiseless run of the same deck, with
the noise sources present and held at zero, takes the same breakpoints and
gives the reference edges. The excess time x of each rising ck_div edge is
its time in the noisy run less its time in the noiseless run, so the deck's
numerical period error cancels edge by edge. The first 12 edges, the start-up
from .ic, are left out, and edges must pair one to one without a slip.

For white noise x is a random walk, and the variance of the sum of k periods
grows as c k T. c is taken as the long-run variance of the period deviations
d = x[n+1] - x[n] over the period, (g0 + 2 g1 + 2 g2)/T, where gj is the
lag-j autocovariance of d. This is the slope of the variance at any k past
the two cycles over which successive periods may correlate, and an edge
offset that does not accumulate cancels in it. A weighted fit of
a + c k T to the variance of the k-cycle sums for k = 1 to 100 is printed
beside it. Before either, the mean of all seeds is subtracted from each seed's
x and the result scaled by sqrt(S/(S-1)), because a frequency shift that the
noise causes in every seed alike is not jitter, while a trend fitted to each
seed would also remove part of the random walk.

The excess time then has the one-sided density 2c/(2 pi f)^2, so with the
phase 2 pi f0 x the single-sideband phase noise is

.. math::

   \mathcal{L}(\Delta f) = \frac{S_\varphi(\Delta f)}{2} = \frac{f_0^2 \, c}{\Delta f^2}

which is the definition of the noise bench, whose white rate density gives
c as half its value. The rms excess time gathered over one reference cycle is
sqrt(c 4 ns). The tests recover c and L from synthetic random walks of known
rate and from the periodogram of their periods.

5.2 Noise sources
^^^^^^^^^^^^^^^^^

The noise of a ring node is cyclostationary, because the devices that
drive it change their operating point over the cycle. Each source is
therefore a behavioural current whose amplitude follows the ring's phase.

.. math::

   i_n(t) = \sqrt{S_n(\theta)} \, u_n(t), \qquad
   \theta = \operatorname{atan2}\left(\tfrac{\sqrt{3}}{2}(v_2 - v_3),\ v_1 - \tfrac{v_2 + v_3}{2}\right)

u_n is a seeded Gaussian voltage (ngspice trrandom, type 2, a new value
every sample interval) of unit one-sided density, which has an rms of
sqrt(1/(2 dt)) for a sample interval dt. theta is the angle of the three node
voltages in the plane of a three-phase set and turns once a cycle. S_n is
read by linear interpolation from 24 bias points of one cycle of a noiseless
run, where .noise finds the device densities as in section 2.3 and the white
parts of all devices at the node are summed. Over the cycle S_n runs from
4.2e-23 to 9.6e-23 A^2/Hz. Flicker noise is left out, so the check is
compared with the white part of the bench's estimate.

The amplitude is a function of the noisy ring's own phase, so it stays locked
to the oscillation as the phase wanders. A table in time would drift against
the cycle, and a function of the node voltage alone cannot tell a rising node
from a falling one, whose conducting devices differ. The bench fails if the
phase does not turn once, one way, in every cycle of the bias run.

Before the ring runs, one source of constant amplitude drives a 1 kOhm
resistor (scaled by rscale) for 40000 sample intervals, and the periodogram
of the held voltage is compared with the intended density. The bench fails
outside 5% over all bins, 10% over the lowest tenth, or a kurtosis outside
2.7 to 3.3. The results are listed below.

===============================  ==========
Figure                           Value
===============================  ==========
density over intended, all bins  1.002
lowest tenth of the bins         0.976
kurtosis                         2.99
===============================  ==========

In a run by hand the same seed gave identical samples twice and another seed
different ones, so ``.options seed`` sets the trrandom sequence (ngspice 45).

5.3 Runs and time step
^^^^^^^^^^^^^^^^^^^^^^

Each seed runs 144 DCO cycles, of which 130 are measured after the start-up,
on one thread, two runs at a time. The sample interval of the noise and the
solver's largest step are T/50 (3.1 ps, eight samples a stage delay), and the
runs are repeated at T/100 with their own seeds and noiseless run. ngspice
restarts the integration at every trrandom breakpoint, so a sample interval
takes about four time points and a DCO cycle costs about 0.33 CPU s at T/50
and 0.66 CPU s at T/100. The runs are listed below, with L(1 MHz) at 6.5 GHz.

================================  ========  =================  ================  ======
Sample interval and largest step  Seeds     c, fs              L(1 MHz), dBc/Hz  CPU, s
================================  ========  =================  ================  ======
T/50                              1-10      0.106 +- 0.009     -83.49 +- 0.37    528
T/100                             101-106   0.078 +- 0.014     -84.84 +- 0.79    668
T/100, six seeds more by hand     101-112   0.080 +- 0.007     -84.73 +- 0.36    1242
================================  ========  =================  ================  ======

The errors are standard errors over the seeds. The growth fit gave
0.107 +- 0.010 fs at T/50 and 0.093 +- 0.011 fs at T/100 (twelve seeds), and
the variance of the k-cycle sums at T/50 stood at 0.88, 0.97, 1.05 and 1.20
times c k T for k = 1, 10, 50 and 100. The last row runs seeds 107 to 112 on
the deck of seed 101 with only the seed changed, against the noiseless run of
the make run.

Halving the sample interval and the step moved c by -25% (-1.2 dB), 2.4
times the combined standard error, so the step is not resolved within the
statistics. The variance of single periods moved by only -6% (1.4 standard
errors). The change comes from the correlations of periods one and two cycles
apart, +0.08 and -0.01 at T/50 against 0.00 and -0.05 at T/100, each with a
standard error of about 0.03. The check's L(1 MHz) therefore carries
a time-step uncertainty of about 1.2 dB beside its statistical 0.4 dB. Twelve
seeds at T/200 would cost about 40 CPU minutes and were not run.

5.4 Results
^^^^^^^^^^^

The two methods are compared below at tt. The check takes the T/50 runs, and
the bench's figures are its own from the same make run.

=====================================  ===================  ===========  ==============
Figure                                 Transient check      Noise bench  Check / bench
=====================================  ===================  ===========  ==============
c, fs                                  0.106 +- 0.009       0.097        1.09
L(1 MHz), white part, dBc/Hz           -83.49 +- 0.37       -83.87       +0.37 dB
rms excess time over 4 ns, ps          0.651                0.623        1.044
DCO thermal jitter in lock, ps         1.054                1.008        1.046
=====================================  ===================  ===========  ==============

The check's DCO thermal jitter in lock is the bench's budget of section 2.6
replayed with the check's c in place of the bench's white rate. With its
flicker part the bench gives -83.67 dBc/Hz. The two methods agree within 5%
in jitter at T/50, and the T/100 runs lie 10% below the bench. The bench's
impulse sensitivity with the check's densities, read at its kick phases,
gives its own white rate within 0.2%, so both methods start from the same
device noise and the check tests the sensitivity weighting, its eight phases
a node and the cyclostationary treatment. The estimate of section 2.3 was
left as it is.

5.5 Figure of merit
^^^^^^^^^^^^^^^^^^^

The figure of merit is

.. math::

   \mathrm{FOM} = \mathcal{L}(\Delta f) - 20 \log_{10}\frac{f_0}{\Delta f}
                + 10 \log_{10}\frac{P}{1\ \mathrm{mW}}

with P = 0.491 mW, the supply power of the noiseless run at the lock code
(ring, output inverters and the three load inverters, as the dco bench
measures it). The bound is the phase noise of a single-ended CMOS inverter
ring from Hajimiri, Limotyrakis and Lee, "Jitter and Phase Noise in Ring
Oscillators" (IEEE Journal of Solid-State Circuits, vol. 34, no. 6, 1999),
for single-ended CMOS rings.

.. math::

   \mathcal{L}(\Delta f) = \frac{8}{3 \eta} \, \frac{kT}{P} \,
   \frac{V_{DD}}{V_{char}} \left(\frac{f_0}{\Delta f}\right)^2

V_char is the device's characteristic voltage, the gate overdrive at
mid-transition over gamma for long-channel devices. The bound takes eta = 1
and V_DD/V_char at its long-channel floor 2 gamma = 4/3 (gamma = 2/3, no
threshold), so FOM = 10 log10((32/9) kT/1 mW), -168.3 dB at 25 C. A threshold
of V_DD/4 would raise it to -165.3 dB. The figures are listed below.

===========================================  =========  ==================
Source of L(1 MHz)                           FOM, dB    Above bound, dB
===========================================  =========  ==================
transient check, T/50                        -162.8     5.5
transient check, T/100 (twelve seeds)        -164.1     4.3
noise bench, white part                      -163.2     5.1
noise bench, with flicker                    -163.0     5.3
===========================================  =========  ==================

5.6 CPU
^^^^^^^

The make run took 1313 CPU s (21.9 minutes), 77 s in the noise bench and
1236 s in the check, of which 1196 s were the jitter runs and 40 s the code
search, source check, bias run and .noise. The check simulated 542 ns on a
deck of 115 devices. The six further seeds at T/100 took 574 CPU s.

6. Faults in the DCO weights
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

7. Limitations
--------------

The noise of the divider, retimer, output buffer and reference is not
simulated. Noise that reaches all three ring nodes through a shared code node
(the band and fine inverters) is counted as independent at each node, and
the parametric modulation of the fine capacitors by the noise of their
drivers is not seen by .noise at a frozen bias point. The limit cycle assumes
one uniform tracking step, the largest in the window, at every code, and no
tracking overflow. The
linearised detector treats the limit cycle as if it were noise. The transient
check of section 5 injects the same device densities at the same nodes and
leaves out flicker noise, so it does not test the densities themselves, and
it resolves its time step only to about 1.2 dB. It was run at tt only.

The supply figures assume that the supply moves only vdda of the DCO. Supply
noise on the code inputs, the divider, the retimer and the detector is not
included, and the code inputs moved with vdda raised the pushing by 0.23 to
0.43% per 10 mV (dco point runs, dco block description). K_v is a small-signal
gain from 10 mV around the corner's supply. The tone figure is linear at the
budget's gain. A 1 mV tone gives 3.8 to 4.6 times the rms timing error that
the detector sees without it, where the bang-bang gain would already fall.
