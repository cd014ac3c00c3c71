.. ----------------------------------------------------------------------------
.. loop.rst    loop bench, lock rule and model agreement
.. ----------------------------------------------------------------------------

==========
Loop bench
==========

1. Design
=========

The loop bench (``benches/loop.py``) closes the loop at one corner with runs
that together stand in for a whole transistor run from a phase error to
lock. Two transistor runs simulate the whole analog top (761 devices at tt)
with the logic through d_cosim, side by side on two cores. Both start
settled in the fine tracking gear of normal lock and are judged by the lock
rule. The window run holds no step and gives the static error, the power
and one conversion of the monitor. The step run takes a reference phase
step two cycles after its start. The settling run uses the behavioural DCO
and divider with the transistor detector, starts 250 ps off and must
settle. The loop model is run from the step run's codes and start error
with the same step, and the two step responses give ``step_mismatch_pct``. The bench is
a command bench of signoff (bench ``loop``) and prints its figures with bare
names.

The runs are listed below in the order in which the bench makes them.

==================  ============================================  =======  ==================================
Run                 Content                                       Devices  Gives
==================  ============================================  =======  ==================================
DCO points          transistor dco alone, band search at fine     115      band, fine gain, band ratio
                    128, fine codes around the target
Detector bisection  transistor bbpd, one reference edge           32       balance point
Probe               whole deck less the monitor's TDC, reset      556      DCO frequency in the deck, start
                    then preset codes, divider held until a                phase of the transistor run
                    release
DCO points, held   transistor dco alone at the codes the         115      tracking code of the start,
                    transistor runs will hold                              model's fine and tracking weights
Window run          whole deck (tt) or less the TDC (ss_hot,      761,     lock rule, counts, signs, static
                    ff_cold), 16 cycles in lock, no step          556      error, power and monitor (tt)
Step run            whole deck less the TDC, 15 cycles in lock,   556      lock rule, counts, signs, divider
                    step of 6 ps at cycle 2                                fit, step response
Settling run        behavioural DCO and divider, transistor       26       settling from 250 ps
                    bbpd, 272 cycles, beside the transistor runs
Model run           loop model, the step run's codes, start       0        step response of the model
                    and step
==================  ============================================  =======  ==================================

2. Fits
=======

The DCO points give a local law (f_band, k_fine and band_ratio). A binary
search at fine code 128 finds the band, the fine code nearest 6.5 GHz is
interpolated from measured codes, and the fine gain is the slope over that
code and three codes either side, because the tracking gear visits only a few
codes, and at ss_hot the steps there were a fifth larger than the slope over
32 codes. band_ratio comes from the bands either side at fine code 128.

The whole deck loads the ring differently from the point runs, so f_band is
scaled until the law meets the deck's frequency at the same codes. The probe
gives that frequency over the whole feedback period between its two
feedback edges, with the tracking gear started at zero gains so that the
codes hold and every block runs as in lock. The preset fine code of the
transistor runs, the settling run and the model run is the scaled law's code
nearest 6.5 GHz in that band.

A second set of DCO point runs is made at the codes the transistor runs will
hold: the preset fine code at tracking codes 4 to 12, and the fine codes
either side at tracking code 8. Scaled by the same ratio, they give the
tracking code of the start (section 3) and the model's fine and tracking
weights (section 5).

The divider's delay (modulo one DCO period) and duty come from the probe's
two feedback edges, for the settling run and for the model run. The same fit
of the step run is printed beside it. The detector's balance point
comes from a bisection on the transistor bbpd (``model_fits.fit_detector``).
Nothing is carried in from another bench, and no parameter of the model comes
from the transistor runs.

3. Start in lock
================

rst_n rises before the first reference edge, the logic's reset synchroniser
holds it in reset through edges 0 and 1, and it drives the reset codes
(band 16, fine 128, tracking code 8). PRESET is written in cycle 2 with the
tracking and settled bits set, and GEAR_TRK in cycle 3 with its reset gains
and the tracking code of the start. The idle logic loads the fine code and
GEAR_TRK.code together, so the DCO takes the preset band at edge 3 and the
preset fine and tracking codes at edge 4. CTRL.start follows in cycle 5,
the first cycle in lock, so the DCO runs one whole cycle at the preset codes
and the fine tracking gear starts from them with a clean integral, as in the
loop model. The bench fails if the DCO is not at the preset codes in the
first cycle in lock.

The edges up to edge 3 come 1 ns apart. The logic only counts them, and the
deck's cost follows its simulated time, so the probe and the transistor runs
are each 9 ns shorter than with whole cycles. The cycles from the band change
at edge 3 stay whole, so that the probe times the DCO between the band and
the fine change, and the divider's release falls inside the cycle before the
start at the preset codes. With edge 3 also 1 ns after edge 2, the band
changed 1 ns before the fine code, the probe timed the DCO between them over
six periods only, and the start at ss_hot missed the detector's balance by
6.8 ps.

The settled bit skips the coarse tracking gear, so the transistor runs are in
the fine tracking gear of normal lock from its first cycle: one tracking
code a step through the proportional term and 1/16 of a code a cycle through
the integrator. The integrator needs about 16 cycles to move one code, so a
start one code off the target would drift through the whole window. The
tracking code of the start is therefore the one whose frequency in the deck
lies nearest 6.5 GHz, from the DCO point runs at the held codes (section 2),
and the limit cycle straddles the target from the first cycle.

The start error is set by the bench. The probe holds the divider in restart
until a release about N DCO periods before the start edge and runs to the
first feedback edge. From the count and the delay of that edge the main run
moves the release by whole DCO periods and every reference edge after the
first by the rest, so that the first feedback edge in lock comes at the
detector's balance point. The shift moves the code changes as well, and the
start phase allows for the DCO's frequency before, between and after them
(``lockrun.start_phase``, tested on synthetic edges with the release before
and after the changes).

Both transistor runs start so, at the same codes and the same start
error, and run side by side on two cores, with the settling run on a
third. The window run's 16 cycles in lock carry no step and give the
static error and the analog power (section 4). At tt MON_CTRL is written in
lock cycle 3, so that mon_arm rises in cycle 5, cycles 1 to 4 hold the
monitor idle for the power, and the conversion ends inside the window. The
vernier TDC, 207 of the 761 transistors, is left out of the probe, where
the monitor is never armed, of the step run, and of the window run at
ss_hot and ff_cold, where no power row is held. The front end stays, so
the reference and the feedback carry the same load, and the TDC's outputs
to the logic are held low. This saves a quarter of those runs' CPU.

The step run moves every reference edge from lock cycle 2 on by 6 ps late,
so the error falls by 6 ps in that cycle and the fine tracking gear pulls
it back at about 0.6 ps a cycle on the code below the target. The 13
cycles after the step hold the pull-in and the lock rule's final eight
cycles. One run of 34 cycles, the window and then the step, passed the 40
minutes that signoff allows the bench at tt in CI, and its model figure
measured the limit cycle's phase at the step more than the response
(design notes, section 19).

4. Lock rule
============

``loop.locked`` is 1 only when the three runs pass the lock rule, the settling run
has settled, and neither transistor run has a count error or a sign error. The
lock flag of the logic counts for nothing, because a PRESET start in the
tracking gear sets it. The rule (``loop.lock_rule``) judges the error over the
final eight cycles and the codes over the whole run, with the limits below.

===================================  ==========  ============================
Part                                 Limit       Over
===================================  ==========  ============================
cycles judged                        at least 8  final cycles
largest \|error\|                     25 ps       final 8 cycles
spread (largest minus smallest)      24 ps       final 8 cycles
growth (linear trend times length)   24 ps       final 8 cycles
code changes (fine and tracking)     at least 2  whole run
code steps with the period checked   at least 2  whole run
period moved the wrong way           0           whole run
===================================  ==========  ============================

The codes are judged as one word, four times the fine code plus the
tracking code. The feedback period that starts in cycle k runs at the code of
cycle k, because the logic updates the code just after the reference edge. A code step
up must shorten that period against the one before, and a step down must
lengthen it. Steps across a band change are not checked.

The tracking gear's own limit cycle is a sawtooth of about 10 ps, which in the
loop model shows a trend of up to 19 ps over eight cycles. The growth limit is
therefore set at a drift of 3 ps a cycle. A DCO 1% off its fit drifts 40 ps a
cycle and fails at once. A slower drift can pass eight cycles and is caught
only by a longer run. A stuck code fails on the code changes, and a hunting
loop on the spread.

The settling run is settled when, from some cycle on, every window of 32
cycles has a mean and a trend within 10 ps and a spread within 24 ps
(``settle.settled_at``). The lock rule is then applied to the run from that
cycle on, because before it the acquisition gear and the slip handling move
the code in ways that the period check does not follow (section 7).

Static error and power
----------------------

``loop.static_error_ps`` is the magnitude of the mean phase error at the
detector inputs over the whole limit-cycle periods of the quiet window
(``loop.static_error``). A period runs from one change of the detector's
decision to the next change the same way, and the mean is taken from the
first such change in the window run's lock cycles 0 to 15 to the last, early-to-late or
late-to-early changes, whichever span more periods. A window with no whole
period leaves the figure unknown and the bench fails. On known records the
mean over whole periods is the record's offset, and the part periods before
and after it are left out.

``loop.power_mw`` is vdda's current times its voltage, averaged over the
whole reference cycles of the window run from lock cycle 1 to the last
edge before mon_arm rises (4 cycles), with the output running and the
monitor idle. vdda feeds
every analog block of the deck, so it is the whole analog power. The bench
fails with fewer than four such cycles. It is taken at tt, where the deck
carries the monitor's TDC.

5. Model agreement
==================

The model run uses the loop model (``bbpll.model``) with this bench's block
fits alone: the scaled DCO law as a band table, the divider fit of the probe
at N = 26 and the detector's balance point. The table's fine bits and each of its
four tracking bits (in fine codes, 1/4 times the bit's binary weight by
design) are fitted (``model_fits.code_weights``) to the DCO point runs at
the held codes, scaled to the deck. The tracking bits are weighted one by
one because the bank steps unevenly: at tt the points stepped 0.66 MHz from
track 7 to 8 and 1.1 to 1.35 MHz elsewhere, and one tracking weight missed
them by 0.095 fine codes (65 ppm), against 0.044 with the bits weighted. The model run starts from PRESET in the fine tracking
gear at the same codes, with its first feedback edge at the step run's
first error, and takes the same step in the same cycle. The start error is
the only value taken from the step run, as an initial condition. It
runs at 500 steps a DCO cycle. At 50, the DCO edge that launched the first
feedback edge could land one step (3 ps) late, and the start correction then
moved every later edge 3 ps early.

The weights that the step run's own periods would give
(``model_fits.code_frequencies`` on its record) are printed as a same-run
diagnostic and are not used. Until this bench took its weights from point
runs, the model was weighted to those periods, so the figure compared the
model with the run it was fitted to.

``step_mismatch_pct`` (``loop.step_mismatch``) is defined as follows.

1. Each record holds the phase error at the detector inputs, one value per
   reference cycle from the first cycle in lock, so the two are aligned by
   cycle with no time shift. The model run is repeated, up to six times,
   with its request corrected by the secant of its last two misses
   (``loop.next_start_request``) until its first error is within 0.05 ps of
   the step run's, and records that start more than 0.1 ps apart
   fail.
2. Each response is ``(before - error) / step``, where ``before`` is the
   record's error in the cycle before the step. It is about 1 in the step
   cycle and 0 once the step is pulled in.
3. The window runs from the step cycle to the cycle in which the later of the
   two records has pulled the step in, which is its first detector decision
   that differs from the decision in the step cycle. After that the
   decisions alternate and the two limit cycles run at unrelated phases, so a
   cycle-by-cycle difference there would measure the limit cycle and not the
   response. The error climbing back to the error before the step is not
   used, because it marks the pull-in only for a start at the detector's
   balance point, and at ff_cold the start lies 3.4 ps above it.
4. The figure is the largest absolute difference of the two responses over
   the window, in percent of the step.

On known records a response scaled by 1.5 gives 50%, a response one cycle
late gives 100%, and a response of the wrong sign gives 200%. Records of
unequal length, a missing value, a zero step, records that start apart,
decisions that are not 0 or 1 or not as long as the errors, and records
that never come back fail.

A first form took each response from the record's own mean over its final
eight cycles. At ss_hot the model's overshoot after the pull-in raised that
mean by 7.5 ps, and the figure read 24% while the two records agreed within
1 ps through the pull-in, so the error before the step is used instead.

6. Waveform files
=================

ngspice's binary rawfiles are read with spicelib's RawRead (ngspice dialect)
through ``settle.read_raw_binary``. It was checked on a short ngspice run of a
known source into an RC and on a file written in the format of the former own
reader. Every trace is read in one pass, because RawRead otherwise reads each
trace on first use, which took 14 s instead of 0.15 s on a file of 130 MB.

7. Results
==========

The figures below come from one run of ``benches/loop.py`` by hand at each
corner on the working tree of 2026-12-23 that became the commit after
f721bdb (schematic for the transistor runs, model for the settling and
model runs; no layout exists). The runs at tt and ss_hot shared the
machine's eight cores, and the one at ff_cold ran beside the same bench at
tt on a copy with the fault dco_fine_weight. The figures of the sign-off
run are in the datasheet, section 5.5.

=============================================  ========  ========  ========
Figure                                         tt        ss_hot    ff_cold
=============================================  ========  ========  ========
band, preset fine code                         16, 137   29, 129   9, 132
deck over point runs                           0.99944   0.99975   0.99969
k_fine (per code)                              6.79e-4   6.41e-4   7.32e-4
divider delay (ps)                             132.4     7.0       116.1
divider duty                                   0.617     0.618     0.617
detector balance (ps)                          0.43      -0.04     -0.19
tracking code of the start                     7         9         9
settling run start (ps)                        250.8     249.4     250.5
settling run settled at cycle                  92        99        91
transistor start error (ps)                    1.46      0.07      -2.14
lock rule: window run, step run, settling run  pass      pass      pass
count and sign errors                          0, 0      0, 0      0, 0
locked                                         1         1         1
static_error_ps (signed)                       -0.767    -1.580    -0.650
whole limit-cycle periods, cycles              1, 8-14   1, 6-12   1, 8-14
power_mw (4 cycles)                            0.8172    --        --
step_mismatch_pct                              2.91      7.22      11.98
comparison window (cycles)                     2 to 12   2 to 11   2 to 12
monitor code in the window run                 74        no TDC    no TDC
=============================================  ========  ========  ========

The static error is the mean over the whole limit-cycle periods of the
window run's 16 cycles with no step (section 4). In the first form, one
run of the window and the step, the same 16 cycles gave -0.758 and
-1.580 ps at tt and ss_hot; the window run's MON_CTRL in cycle 3, in place
of cycle 13, moved the figure at tt by 0.009 ps. The power over the window
run's 4 idle cycles equals, to four digits, that over 14 cycles in the
first form. The model's fine and tracking bit weights and the start's
tracking code come from the DCO points at the held codes (section 2), and
the model's error follows the step run's within 0.25 ps through the
pull-in at tt (the plot at tt is ``doc/lock_transient_tt.png``).

8. CPU
======

The CPU of each part, in seconds of one core, and the bench's wall time are
given below for the runs of section 7. The machine ran the probe in 132 to
226 CPU s on this day against 80 to 93 s the day before with the same deck,
so these figures are compared only side by side.

========================================  ======  ======  =======
Part                                      tt      ss_hot  ff_cold
========================================  ======  ======  =======
fits, probe and held-code points          223     214     332
window run (21 cycles)                    1070    638     1007
step run (20 cycles)                      705     630     926
settling run (1148 ns, second core)       171     159     212
model run                                 35      27      33
whole bench, CPU                          2205    1669    2511
transistor runs, wall                     1070    638     1009
========================================  ======  ======  =======

The window run at tt carries the TDC and costs about 51 CPU s a cycle
here, the runs without it about 30 to 35. The two transistor runs set the
bench's wall time, with the window run at tt the longer. In the first form
the single run of 34 cycles at tt had not ended after the 40 minutes that
signoff allows the bench in CI. A coarser time step in the deck was tried
twice and dropped (design notes, "Loop bench over the CI budget" and "Loop
bench past its time-out on another machine").
