.. ----------------------------------------------------------------------------
.. model.rst    loop model, its fits and its bench
.. ----------------------------------------------------------------------------

=========================
Loop model
=========================

1. Design
=========

The loop model is an ngspice deck in which the analog blocks are behavioural
and the logic is the real RTL. The DCO is an OpenVAF model with a table of its
32 bands, the divider is an XSPICE digital counter, the detector is a set of
XSPICE flops at the fitted balance points, and the output gate is a digital
copy of the outbuf cell. The logic runs through d_cosim
(``build/logic/bbpll_ctrl_cosim.so``, output delay 50 ps). Every block is
fitted to transistor runs at the corner of the run, through the corner's header
and cell netlist, by one fit that the model bench and the loop bench both make
(section 5). ``bbpll/model.py`` holds the interface, ``bbpll/model_deck.py``
the deck and its records, ``bbpll/model_fits.py`` the fits and
``bbpll/model_figures.py`` the figures.

The blocks of the deck are listed below.

==============  ========================  =============================================
Block           File                      Connection
==============  ========================  =============================================
reference       deck                      PWL through 50 ohm x rscale, 20 ps ramps
DCO             ``model/dco.va``          band, fine and tracking codes through 20 ps
                                          dac_bridges
divider         ``model/divider.sp``      core and restart flop, clocked from ck_div
detector        ``model/detector.sp``     flops on the digital feedback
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
tracking units make one fine unit in the cell). Each fine bit can carry its
own weight relative to its binary weight (``weight_0`` to ``weight_7``, with
``fine_offset`` keeping the weighted code on the plain one), and so can each
tracking bit (``track_bit_0`` to ``track_bit_3``). The weights are fitted to
DCO point runs at the codes that a run holds (section 5). Without them the
bits are binary.

With ``use_table = 0`` a geometric law applies instead (f_band, k_fine,
band_ratio and band_ref), with the tracking code entering the fine code in
the same way. No bench uses it now.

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

The detector does not look at an analog waveform at all. Its sampling flops are
clocked by two d_sources whose events are the reference crossings given to the
run plus the balance point after an early and after a late decision, less half
the div edge, and they sample the digital feedback before its dac_bridge. All
event times are exact, so the decision has no step error and a phase modulation
of a few ps in the edge list reaches the detector as given. No finer step is
needed in any run. A PRESET run at 10 steps a cycle gave the same decisions and
codes over 150 cycles as one at 50, with phase errors within 0.1 ps, at half
the CPU. The step counts of the bench were chosen against runs at 50 steps a
cycle, at every corner (design notes, section 16). XSPICE clamps every gate and
bridge delay below 1 ps to 1 ps, which the divider's lags include.

4. Divider, detector and output gate
====================================

The divider is ``divider_model_synced`` of ``model/divider.sp``, clocked by the
bridged ck_div, programmed and restarted by the logic's digital outputs (or-ed
with the bench's hold). A flop on the rising clock edge retimes restart, as in
the transistor divider, so the first rising output is launched by the
(N+1)th clock edge after the release. The divider fit counts these edges on
the transistors (14 at N = 13 and 27 at N = 26, tt), at N = 26 on the probe of
the whole deck (section 5). It refuses a smaller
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

The transistor detector's balance point depends on the decision that its latch
holds from the cycle before. The detector (``model/detector.sp``) therefore
samples the feedback at two instants after each reference crossing, the balance
point after an early decision and that after a late one, and the decision that
late holds picks the sample. late is 1 when the feedback crossing came after
the reference crossing plus the balance point of that history. The flops take
div itself and give late on their inverted output, because an inverter ahead of
the flop moved the threshold by 1 ps. An output flop clocked 10 ps after the
later instant sets late, with a delay that makes late follow the reference
crossing by the transistor detector's time from the reference crossing to late
(resolve). The metastability window is not modelled: every bisection run of the
transistor detector, down to 0.1 ps from the balance point, had late at a rail
200 ps after the reference edge, and the logic takes late 2 ns later
on the falling edge and acts on it at the next rising edge, 4 ns after the
decision.

The output gate (``model/outbuf.sp``) follows the outbuf cell: two flops on the
falling edge of ck retime out_en, a latch open while ck is low holds it, and an
AND gate passes ck. The flop, latch and gate delays are 10, 8 and 5 ps, well
inside half a period of the fastest band. The flops start at 0.

5. Fits
=======

The fits are made by ``model.make_fits`` from transistor runs at the corner,
at N = 13 and 26 in the model bench and at N = 26 alone in the loop bench.
Both benches call the same function, and the loop bench starts its
transistor runs from the fit's probe. The transistor runs are of four kinds.

- DCO point runs: the transistor DCO alone (115 devices), timed over whole
  periods (``bbpll.dco.point``, as in the dco bench).
- Probe: the whole transistor deck less the monitor's TDC (556 devices) with
  the logic through d_cosim, at the band table's codes for 6.5 GHz. The
  reset codes are followed by the preset codes with the tracking gear at
  zero gains, so the codes hold and every block runs as in lock, and the
  divider is held in restart until a release and then runs two whole
  feedback periods. The DCO's frequency is taken over the second, because
  over the first it still rose by about 100 ppm at tt after the preset codes
  and the output gate came on.
- Detector bisection: the transistor bbpd with the retimer driving div and
  divb from a DCO-like clock, the monitor's front end idle on ref and div,
  the reference through 50 ohm with 20 ps edges, and the wire loads of the
  analog top (115 devices). A previous decision of the wanted history comes
  first, with the reference low for the 2 ns that it is low in the loop, then
  the decided edge. The bisection on the skew ends at 0.1 ps.
- Divider run: the transistor DCO, divider and retimer with the detector as
  load, from a restart to three feedback periods later, at a 2.5 ps time
  step. It is made at N = 13 only.

Every parameter of the model and the run that gives it are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Parameter
     - Run
     - Detail
   * - f_lo_00 to f_hi_31 (band table)
     - DCO point runs, probe
     - Both fine ends of every band (64 runs) at the dco bench's time step.
       Every band is then scaled by the probe's frequency over the table's
       at the probe's codes.
   * - curve, bend (fine shape)
     - DCO point runs
     - Fine codes 64, 128 and 192 at bands 0, 16 and 31 (9 runs).
   * - deck over point run
     - probe, DCO point run
     - The probe's frequency over that of a DCO point run at the same codes
       at the deck's time step (1.9 ps) over 26 periods. It scales every
       point run at the held codes.
   * - band, fine and tracking code at each N
     - probe (N = 26), DCO point runs
     - The table's code for N x 250 MHz, measured in the probe at N = 26
       and by a DCO point run at N = 13, and moved by the table's slope to
       the fine code nearest the target. The tracking code is the held
       code whose scaled frequency lies nearest the target.
   * - weight_0 to weight_7, fine_offset
     - DCO point runs
     - At each N, the codes that runs there hold: tracking codes 4 to 12 at
       the fine code, and the fine codes either side at tracking code 8
       (11 runs), at 1.9 ps over 26 periods, scaled by the deck over point
       run ratio and fitted by least squares
       (``model_fits.code_weights``).
   * - track_weight, track_bit_0 to track_bit_3
     - DCO point runs
     - The same runs. Each tracking bit is weighted on its own, because the
       bank steps unevenly.
   * - divider delay and high times, N = 26
     - probe
     - The probe's feedback edges after the release. The delay is
       counted from the (N+1)th DCO edge after the restart, so it carries
       no ambiguity of one DCO period. It serves N = 16 to 26.
   * - divider delay and high times, N = 13
     - divider run
     - At the codes held at N = 13, counted in the same way. It serves
       N = 13 to 15.
   * - balance_early, balance_late
     - detector bisection
     - Skew of div against ref at the pins where late flips, after an early
       and after a late previous decision. balance is their mean.
   * - resolve
     - detector bisection
     - One more run after an early decision, with a late decision 0.1 ps
       past the balance. Time from the reference crossing to late.
   * - output gate delays
     - none
     - 10, 8 and 5 ps by design (section 4).
   * - sharpness, rout, edge_step
     - none
     - 6, 100 ohm and 0.05 ps (sections 2 and 3).

The fine shape fits the 9 interior points within 0.011% at tt, and all 30
interior points of a denser run (10 codes at three bands) within 0.036%,
about half a fine LSB. The fine MSB carry (127 to 128) is a smaller step than
its neighbours on the transistors, which a smooth shape cannot follow. The
divider fit refuses a run whose feedback periods do not each hold N DCO
edges.

Every model run takes the bit weights fitted at the N it runs
(``model.at_modulus``, which gives N = 13 to 15 the weights fitted at N = 13
and the rest those at N = 26): the cold starts and the bandwidth and
calibration runs of the model bench, and the loop bench's model runs and
settling run. The model bench prints ``deck_error_ppm``, the model DCO at
the probe's codes against the probe's own frequency there. The table is
scaled at those codes, so the figure reads zero to rounding unless the
scaling or the weights go wrong, and the weights' own fit to the held
points is printed as their largest miss in codes.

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
deck_error_ppm                      model DCO at the probe's codes against the probe
                                    (section 5), no row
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
two monitor calibrations. Those fits came before the fit of section 5 (no
probe, binary fine bits, a tracking weight of 1/4), so the figures are not
those of the present model.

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

The loop bench's settling run uses the same DCO model with the fit's band
table and the bit weights at N = 26, ``divider_model_pair`` of
``model/divider.sp`` with delays from ``behaviour.divider_delays`` for the
probe's divider fit (its own bridge lag of 3 ps), and the transistor
detector. It is described with the loop bench.

10. Model agreement
===================

The loop bench runs this model beside each of its two transistor step runs,
from the fit of section 5 at the same corner, and prints
``step_mismatch_pct`` (row model_agreement, at most 20%). Each model run
starts from PRESET in the fine tracking gear at its step run's codes, with
its first feedback edge at the step run's first error, and takes the same
reference step in the same cycle. The start error is the only value taken
from the step run. The runs and the figure are described in the loop bench
chapter, section 5.
