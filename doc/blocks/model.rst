.. ----------------------------------------------------------------------------
.. model.rst    loop model, its fits and its bench
.. ----------------------------------------------------------------------------

=========================
Loop model
=========================

1. Design
=========

The loop model is an ngspice deck in which the analog blocks are behavioural and
the logic is the real RTL. The DCO is an OpenVAF model with a table of its 32
bands, the divider is an XSPICE digital counter, the detector is an XSPICE flop
at the fitted balance point, and the output gate is a digital copy of the
outbuf cell. The logic runs through d_cosim (``build/logic/bbpll_ctrl_cosim.so``,
output delay 50 ps). Every block is fitted to transistor runs at the corner of
the run, through the corner's header and cell netlist. ``bbpll/model.py`` holds
the interface, ``bbpll/model_deck.py`` the deck and its records,
``bbpll/model_fits.py`` the fits and ``bbpll/model_figures.py`` the figures.

The blocks of the deck are listed below.

==============  ========================  =============================================
Block           File                      Connection
==============  ========================  =============================================
reference       deck                      PWL through 50 ohm x rscale, 20 ps ramps
DCO             ``model/dco.va``          band, fine and tracking codes through 20 ps
                                          dac_bridges
divider         ``model/divider.sp``      core and restart flop, clocked from ck_div
detector        ``model/detector.sp``     flop on the digital feedback
output gate     ``model/outbuf.sp``       clocked from ck_out by an adc_bridge
logic           d_cosim                   digital in and out, ref through an adc_bridge
monitor         optional subcircuit       inputs held low when absent
==============  ========================  =============================================

2. DCO
======

The DCO integrates its phase, in cycles, on an internal node with
``ddt(V(phase)) = f`` and drives ``ck_div`` and ``ck_out`` with
``vdd/2 * (1 + tanh(6 sin(2 pi phase)))`` through 100 ohm. Its ports are those
of the transistor cell. Each code bit is decoded through a tanh one twentieth of
the supply wide, so the frequency moves smoothly during a code edge.

With ``use_table = 1`` the frequency follows the band table

    ln f = ln f_lo(b) + (ln f_hi(b) - ln f_lo(b)) * s(x),
    s(x) = x + x (1 - x) (curve(t) + bend(t) (x - 1/2)),

where x is the fine code over 255, t the band code over 31, and curve and bend
are quadratics in t. f_lo(b) and f_hi(b) are the band's frequencies at fine 0
and 255, interpolated in log frequency between the two nearest whole bands so
that the frequency stays continuous while the band bits switch. OpenVAF has no
array parameter that can be trusted, so the table is 64 scalar parameters
(``f_lo_00`` to ``f_hi_31``) selected by a case statement. The first-loop DCO
has linear band steps (12% at band 0 falling to 1.5% at band 31), which a
geometric law cannot follow. The fine gain doubles across the fine range of
each band (0.053 to 0.09% per LSB at band 16, tt), hence the two shape terms.

The tracking code enters as a fraction of a fine code: x is taken at
fine + track_weight (track - 8), with track_weight 1/4 by design (four
tracking units make one fine unit in the cell). It is fitted to the
transistor run in the loop bench, and the other benches keep 1/4.

With ``use_table = 0`` the geometric law of the settling run applies, with
f_band, k_fine, band_ratio and band_ref as before, and the tracking code
entering the fine code in the same way.

The start and step parameters are listed below.

=============  ===========  ==================================================
Parameter      Default      Meaning
=============  ===========  ==================================================
phase0         0            phase in cycles at the operating point
t_start        0            with t_start > 0, phase held until then
t_ramp         2 ps         width of the tanh ramp that releases the phase
edge_step      0            with edge_step > 0, time point this far past each
                            output crossing
delay          0            output delay
sharpness      6            tanh gain on the sine
rout           100 ohm      output resistance
=============  ===========  ==================================================

The ramp's lost and gained phase cancel, so after it the phase is
``phase0 + f (t - t_start)``. The time step is held to a fiftieth of the ramp
within six ramp widths of t_start, because a trap step across the ramp
integrates the wrong phase. The ramp must also lie clear of breakpoints and
of the model's own output crossings, since ngspice takes a backward Euler step
after each of them. Before both were done the start error came out up to
0.6 ps off.

3. Time step and edge timing
============================

The deck runs with trap. Cold starts take 30 steps a DCO period at
N x 250 MHz (5.13 ps at N = 26, 10.26 ps at N = 13), and the bandwidth and
calibration runs 20 (7.69 ps at N = 26). An adc_bridge fires on the first time
point past its threshold, so at these steps the clock edges seen by the divider
and the gate would move by up to one step, 5 to 10 ps, from edge to edge. That is more
than the 2.4 to 3.2 ps a tracking step moves the phase in a cycle, and it would
act as jitter at the detector.

The DCO model removes this with ``$bound_step``. It computes the time to its
next output crossing from its phase and bounds the step to that plus
``edge_step`` (0.05 ps in the deck), so a time point lands just past every
crossing whatever the max step. The bridge then fires a fixed 1.0495 ps after
the crossing (its 1 ps floor and the landing). A DCO-only run at 50 steps a
cycle keeps that lag within 1 fs, against 1.0 to 4.1 ps without the bound.
The same run with a 0.25 ps max step spread the edges over 0.25 ps at 12 times
the CPU. The clock nodes carry no wire capacitor: 0.15 fF behind the 100 ohm
output rang under trap steps unseen by the step control, since its charge is
below chgtol, and after a breakpoint left about one crossing in a thousand a
max step late.
ngspice then takes a step that the bound does not limit. Such a miss moves a
feedback edge only when it falls on the DCO edge that launches it.

The detector does not look at an analog waveform at all. Its flop is clocked by
a d_source whose events are the reference crossings given to the run plus the
balance point, less half the div edge, and it samples the digital feedback
before its dac_bridge. Both event times are exact, so the decision has no step
error and a phase modulation of a few ps in the edge list reaches the detector
as given. No finer step is needed in any run. A PRESET run at 10 steps a cycle
gave the same decisions and codes over 150 cycles as one at 50, with phase
errors within 0.1 ps, at half the CPU. The step counts of the bench were
chosen against runs at 50 steps a cycle, at every corner (design notes,
section 16).
XSPICE clamps every gate and bridge delay below 1 ps to 1 ps, which the
divider's lags include.

4. Divider, detector and output gate
====================================

The divider is ``divider_model_synced`` of ``model/divider.sp``, clocked by the
bridged ck_div, programmed and restarted by the logic's digital outputs (or-ed
with the bench's hold). A flop on the rising clock edge retimes restart, as in
the transistor divider, so the first rising output is launched by the
(N+1)th clock edge after the release. The divider fit counts these edges on
the transistors (14 at N = 13 and 27 at N = 26, tt). It refuses a smaller
count, and reads a larger one as a delay longer than a DCO period, which the
edge times alone give only modulo a period. A release in the last quarter of a
period before a DCO edge is counted from the edge after, because the
transistor restart path did not meet that edge at ss_hot.

The core holds its output low for a whole count of DCO periods and ends the
high phase where the count reaches it. The transistor divider keeps a fixed
low time over each range of N. The core takes two low counts that alternate
from the first output period after a restart, and the fit records both high
times: before the range extension's pull-down branches were given their own
nodes, the transistor output alternated between 7.03 and 11.03 DCO periods
at N = 13 (tt); it now stays high for 7.03 periods in both. The rise delay is the fitted delay less
the model's own lags, and the fall delay adds the common fraction of a period.
The fit at N = 13 serves N = 13 to 15 and the one at N = 26 serves 16 to 26.
Stretching a plain N/2 core to the fitted duty by its output delays instead
moved the first edge after a restart by two DCO periods at N = 16, which the
fine search read as a 4% frequency error. The digital feedback also drives
the logic's div_clk, and a dac_bridge with 20 ps edges makes div and divb for
a monitor.

The detector (``model/detector.sp``) is a d_dff that stores the inverse of the
feedback at the sampling instant, so late is 1 when the feedback crossing came
after the reference crossing plus the balance point. Its clock-to-late delay is
the transistor detector's time from the reference crossing to late near the
balance point. The metastability window is not modelled: every bisection run of
the transistor detector, down to 0.1 ps from the balance point, had late at a
rail 200 ps after the reference edge, and the logic takes late 2 ns later
on the falling edge and acts on it at the next rising edge, 4 ns after the
decision.

The output gate (``model/outbuf.sp``) follows the outbuf cell: two flops on the
falling edge of ck retime out_en, a latch open while ck is low holds it, and an
AND gate passes ck. The flop, latch and gate delays are 10, 8 and 5 ps, well
inside half a period of the fastest band. The flops start at 0.

5. Fits
=======

The fits are made by ``model.make_fits`` from transistor runs at the corner.
They are listed below.

==========  ==============================================  ====================
Fit         Transistor runs                                 Result
==========  ==============================================  ====================
DCO table   64 points, both fine ends of every band         f_lo, f_hi
fine shape  fine 64, 128 and 192 at bands 0, 16 and 31      curve, bend
detector    bisection on the input skew (0.1 ps), then one  balance, resolve
            run timed near the balance point
divider     DCO, divider, retimer and detector load, from   delay, high times
            a restart to three feedback edges, N = 13 and   and edges from the
            26 at the table's code for N x 250 MHz          release
==========  ==============================================  ====================

The DCO points are those of the dco bench (``bbpll.dco.point``). The fine shape
fits the 9 interior points within 0.011% at tt, and all 30 interior points of a
denser run (10 codes at three bands) within 0.036%, about half a fine LSB. The
fine MSB carry (127 to 128) is a smaller step than its neighbours on the
transistors, which a smooth shape cannot follow. The divider fit refuses a run
whose feedback periods do not each hold N DCO edges. It runs at a 2.5 ps max
step (1.9 ps in the loop bench), which moved the fitted delay by 0.13 ps at tt.

6. Runs
=======

``model.cold_start`` resets the logic for two reference cycles, writes DIVN in
cycle 2 and CTRL.start in cycle 3, and moves the reference against the DCO by
a start phase in reference periods. The DCO runs from time zero at the reset
codes. The run ends 70 reference cycles after the lock flag rises, or 3.3 us
after reset release.

``model.preset_start`` writes DIVN and PRESET, holds the DCO at a quarter
cycle until about 1 ns after reference edge 5 and the divider until a release
computed from the table frequency, so that the first feedback crossing comes
the requested start error after the reference crossing of cycle 10. The tracking gear is started in cycle 10. The
acquisition gear is started in cycle 6, and its own divider restart ends before
the bench's release. Both reach the requested error within 0.002 ps in the
model.

Each run returns, per reference cycle, the phase error at the detector pins,
late, the codes, the flags and the sequencer state, read 0.25 ns before the next
reference edge, with the clk_out edges and the CPU and simulated time. The
events come from ``eprvcd`` of the digital nodes, so no analog waveform is
stored.

7. Model bench
==============

``benches/model.py`` makes the fits and runs cold starts at N = 13 and 26 from
start phases 0, 0.25, 0.5 and 0.75. Its figures are listed below.

==================================  ================================================
Figure                              Rule
==================================  ================================================
lock_time_n13_us, lock_time_n26_us  worst cold start, reset release to lock flag
edges_before_lock                   clk_out rising edges before lock, summed
gear_shift_glitches                 clk_out pulses under 40% of the DCO period plus
                                    periods under 90% of nominal, summed
band_fail_nN_pK                     band_fail of each cold start
feedback_error_nN_pK                feedback edges over 64 cycles after lock, less 64
devices, sim_ns, cpu_s              the whole bench
==================================  ================================================

A start that does not lock, locks with band_fail set, or locks with its
feedback off the reference rate takes the run's length as its lock time, with a
comment line that says so. The DCO period for the glitch rules is the nominal
one, 1/(N x 250 MHz). ``make cold-starts`` runs the same starts at every N from
13 to 26 at every corner and writes the cold-start record (generated).

8. Results
==========

The figures below come from the model (not from the schematic), in the
sign-off run by CI on a clean clone of commit f548c23: fits made in the
bench at each corner, then the eight cold starts, the bandwidth run and the
two monitor calibrations.

=====================================  ===============  ===============  ===============
Figure                                 tt               ss_hot           ff_cold
=====================================  ===============  ===============  ===============
lock_time_n13_us                       2.102            2.358            2.422
lock_time_n26_us                       2.038            2.038            2.038
edges_before_lock                      0                0                0
gear_shift_glitches                    0                0                0
acq_bandwidth_mhz                      17.22            17.32            16.67
acq_step_jitter_fs                     0.35             0.44             0.88
checks_failed                          0                0                0
CPU (s)                                1008             1034             998
=====================================  ===============  ===============  ===============

Every cold start locked with band_fail clear and its feedback at the
reference rate, the N = 13 starts in 1.91 to 2.42 us and the N = 26 starts
in 1.85 to 2.04 us. Before the fine search allowed for the restart latency
(design notes, "Fine search biased fast by the restart latency"), the start
at N = 13, phase 0, did not lock within 3.3 us at tt.

The sweep of ``make cold-starts`` on the logic of commit 2a0f2a6, before the
tracking bank (model, four start phases at every N from 13 to 26 at each
corner, fits from the model bench's transistor runs at that corner), locked
all 168 starts with band_fail clear
and the feedback at the reference rate. The longest were 2.294 us at tt
(N = 14), 2.230 us at ss_hot (N = 13) and 2.454 us at ff_cold (N = 14); the
record is in the cold-start record (doc/cold_starts.rst).

9. Settling run
===============

The loop bench's settling run uses the same DCO model with ``use_table = 0``
(the geometric law fitted by ``behaviour.fit_dco``), ``divider_model_pair`` of
``model/divider.sp`` with delays from ``behaviour.divider_delays`` (its own
bridge lag of 3 ps), and the transistor detector. It is described with the
loop bench.

10. Model agreement
===================

The loop bench runs the model beside its transistor run and prints
``step_mismatch_pct`` (row model_agreement, at most 20%). Both runs start
from PRESET in the coarse tracking gear at the same band and fine code, with the
first feedback edge at the same error (the transistor run's first error), and
every reference edge from the second cycle in lock on is moved 10 ps late.
The model takes the loop bench's own fits at that corner: the DCO law scaled
to the transistor deck's frequency at the run's codes, with the fine gain
over three codes either side, the divider delay and duty from the transistor
run, and the transistor detector's balance point.

The table DCO is then fitted once more to the transistor run itself. Every
pair of fine and tracking codes that the deck held for a whole reference
cycle gives its frequency from that cycle's feedback period, and the fine
bits that differ between those codes, and the tracking weight when the
tracking code differs, are weighted (``weight_0`` to ``weight_7``,
``track_weight`` and ``fine_offset`` of ``model/dco.va``) to meet them in a
least-squares sense. The deck's period
is modulated by about 0.1 ps within each reference cycle, and its steps
between neighbouring codes differ by up to half a code (143 to 144 at tt),
which neither the point runs nor the probe resolve. With the DCO taken from
the same run, the comparison judges the loop's decisions and timing: the
detector, the logic's latency and gains, and the divider. The model run takes
500 steps a DCO cycle, so that the DCO edge that launches the first feedback
edge lands within 0.3 ps of its crossing. Because that edge lands one step
late for some start requests, the reachable start errors have gaps of one
step, and a start that falls in one is run again at 530 or 470 steps a
cycle.

The figure is defined as follows.

1. Each record holds the phase error at the detector inputs, one value per
   reference cycle from the first cycle in lock, so the two are aligned by
   cycle with no time shift.
2. The model run is repeated with its request corrected until its first
   error is within 0.05 ps of the transistor run's (loop bench chapter,
   section 5). Each response is
   (before - error) / step, with the record's error in the cycle before the
   step.
3. The window runs from the step cycle to the cycle in which the later of
   the two records first decides the other way from its decision in the step
   cycle, which ends its pull-in. After it the decisions alternate and the
   two limit cycles run at unrelated phases.
4. The figure is the largest absolute difference of the responses over the
   window, in percent of the step.
