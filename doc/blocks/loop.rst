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
lock. It first makes the loop model's fit at N = 26 with
``model.make_fits``, the function that the model bench uses, and its probe of
the transistor deck sets the start of the transistor runs. Three transistor
runs then simulate the whole analog top (761 devices at tt) with the logic
through d_cosim. All three start settled in the fine tracking gear of normal
lock and are judged by the lock rule. The window run holds no step and gives
the static error, the power and one conversion of the monitor. The early and
late step runs take a reference phase step of 5 ps two cycles after their
start, one that makes the feedback early and one that makes it late. The
settling run uses the loop model's DCO and divider with the transistor
detector, starts 250 ps off and must settle. It runs beside the transistor
runs, one ngspice thread each. The loop model is then run beside each step
run from its codes and start error with the same step, and the two
comparisons give ``step_mismatch_pct``. The bench is a command bench of
signoff (bench ``loop``) and prints its figures with bare names.

The runs are listed below in the order in which the bench makes them.

==================  ============================================  =======  ==================================
Run                 Content                                       Devices  Gives
==================  ============================================  =======  ==================================
DCO points          transistor dco alone, both fine ends of       115      band table
                    every band and 9 fine points
Detector bisection  transistor bbpd with retimer, monitor front   115      balance points after an early and
                    end and wire loads, after a previous                   a late decision, resolve time
                    decision of each history
Probe               whole deck less the monitor's TDC, reset      556      DCO frequency in the deck, divider
                    then preset codes, divider held until a                delay and duty, start phase of the
                    release                                                transistor runs
DCO points, held    transistor dco alone at 1.9 ps over 26        115      deck over point run, fine and
                    periods, at the probe's codes and the codes            tracking code of the start, bit
                    the transistor runs will hold                          weights of the model
Window run          whole deck (tt) or less the TDC (ss_hot,      761,     lock rule, counts, signs, static
                    ff_cold), 22 cycles in lock (36 in make       556      error, power and monitor (tt)
                    loop-wire2), no step
Early step run      whole deck less the TDC, 18 cycles in lock,   556      lock rule, counts, signs, step
                    reference 5 ps late from cycle 2                       response
Late step run       whole deck less the TDC, 18 cycles in lock,   556      lock rule, counts, signs, step
                    reference 5 ps early from cycle 2                      response
Settling run        model DCO and divider, transistor bbpd, 272   26       settling from 250 ps
                    cycles, beside the transistor runs
Model runs          loop model, each step run's codes, start      0        step responses of the model
                    error and step
==================  ============================================  =======  ==================================

2. Fits
=======

The fit is the one that the model bench makes (loop model chapter, section
5), at N = 26 alone. The band table comes from DCO point runs and is scaled
to the deck by the probe. The probe runs the whole deck at the table's codes
for 6.5 GHz with the tracking gear started at zero gains, so that the codes
hold and every block runs as in lock, and gives the DCO's frequency over the
second whole feedback period after the divider's release. A DCO point run at
the same codes at the deck's time step (1.9 ps) over 26 periods stands
beside it, because the deck loads the ring differently and the time step
moves the period by a few hundred ppm. Their ratio (deck over point run)
scales every point run at the held codes.

The preset fine code of the transistor runs, the settling run and the model
runs is the probe's code moved by the table's slope to the code nearest
6.5 GHz. DCO point runs at the codes that the transistor runs will hold (that
fine code at tracking codes 4 to 12, and the fine codes either side at
tracking code 8), scaled by the same ratio, give the tracking code of the
start (section 3) and the model's fine and tracking bit weights (section 5).

The divider's delay and duty come from the probe. The delay is counted from
the (N+1)th DCO edge after the restart, so it carries no ambiguity of one
DCO period. The detector's balance points come from a bisection on the
transistor bbpd with the deck's drivers and loads
(``model_fits.fit_detector``), after a previous decision of each history with
the reference low for 2 ns before the decided edge, as in the loop. Nothing
is carried in from another bench, and no parameter of the model comes from
the transistor runs.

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
first feedback edges. From the count and the delay of the first edge the
transistor run moves the release by whole DCO periods and every reference
edge after the first by the rest, so that the first feedback edge in lock
comes at the detector's balance point (the mean of its two histories). The
shift moves the code changes as well, and the start phase allows for the
DCO's frequency before, between and after them (``lockrun.start_phase``,
tested on synthetic edges with the release before and after the changes).

The three transistor runs start so, at the same codes and the same start
error. The window run's 22 cycles in lock (36 in ``make loop-wire2``, where
the doubled wire loads slow the limit cycle) carry no step and give the
static error and the analog power (section 4). At tt MON_CTRL is written in
lock cycle 3, so that mon_arm rises in cycle 5, cycles 1 to 4 hold the
monitor idle for the power, and the conversion ends inside the window. The
vernier TDC, 207 of the 761 transistors, is left out of the probe, where
the monitor is never armed, of the step runs, and of the window run at
ss_hot and ff_cold, where no power row is held. The front end stays, so
the reference and the feedback carry the same load, and the TDC's outputs
to the logic are held low. This saves a quarter of those runs' CPU.

The early step run moves every reference edge from lock cycle 2 on by 5 ps
late, so the error falls by 5 ps in that cycle, and the late step run moves
them 5 ps early. The fine tracking gear pulls the step in at about 0.6 ps a
cycle, overshoots once and returns into the limit cycle. The 19 cycles
after the step hold the pull-in, the return and the lock rule's final
eight cycles. With 16 the second flip of the early step at tt came after
the run's end, and the comparison could not be made. Each step run starts from the
same settled state as its model run, because the model's limit cycle drifts
out of phase with the deck's over a long quiet stretch. One run of 34
cycles, the window and then the step, passed the 40 minutes that signoff
allows the bench at tt in CI, and its model figure measured the limit
cycle's phase at the step more than the response (design notes, section 19).

4. Lock rule
============

``loop.locked`` is 1 only when the four runs pass the lock rule, the settling
run has settled, no transistor run has a count error or a sign error, and
the sign check has judged at least four cycles on each side. The lock flag
of the logic does not count as lock, because a PRESET start in the tracking
gear sets it. It only sets the first cycle of the settling run that the rule
judges. The rule (``loop.lock_rule``) judges the error over the final eight
cycles and the codes over the whole run, with the limits below.

===================================  ==========  ============================
Part                                 Limit       Over
===================================  ==========  ============================
cycles judged                        at least 8  final cycles
largest \|error\|                    25 ps       final 8 cycles
spread (largest minus smallest)      24 ps       final 8 cycles
growth (linear trend times length)   24 ps       final 8 cycles
code changes (fine and tracking)     at least 2  whole run
code steps with the period checked   at least 2  whole run
period moved the wrong way           0           whole run
===================================  ==========  ============================

The codes are judged as one word, four times the fine code plus the
tracking code. The logic updates the code just after reference edge k, and
the new code reaches the DCO about 195 ps after the DCO edge that starts
feedback period k. That period therefore runs its first DCO cycle or two at
the old code and the rest at the new one, and its change from the period
before holds the step at k and a share of the step before. A code step up
must shorten the period against the one before, and a step down must
lengthen it. A step is checked only when the step before it was zero or
went the same way, because both shares then move the period the same way.
A small drop right after a much larger rise can shorten the period, so such
a step is left out. The first step is not checked, and neither is a step in
or just after a band change.

The tracking gear's own limit cycle is a sawtooth of about 10 ps, which in the
loop model shows a trend of up to 19 ps over eight cycles. The growth limit is
therefore set at a drift of 3 ps a cycle. A DCO 1% off its fit drifts 40 ps a
cycle and fails at once. A slower drift can pass eight cycles and is caught
only by a longer run. A stuck code fails on the code changes, and a hunting
loop on the spread.

The settling run is settled when, from some cycle on, every window of 32
cycles has a mean and a trend within 10 ps and a spread within 24 ps
(``settle.settled_at``). The lock rule is applied to the run from the first
cycle in which the logic's lock flag is set, which the bench prints as
``settle_lock_cycle``.

Sign check
----------

The sign check (``loop.sign_check``) judges every cycle of the three
transistor runs whose error lies more than 2 ps from the detector's balance
point (the mean of its two histories). A late error needs late = 1 and a
code in the next cycle that did not fall, and an early error the opposite,
because the logic reads late at the next reference edge and updates the code
there. The last cycle of a run is
not judged. The cycles judged on each side are summed over the three runs
and printed as ``sign_cycles_early`` and ``sign_cycles_late``, and each must
be at least four. The early and late step runs hold errors on either side of
the balance for several cycles after their steps, so a correction swapped on
one side alone is judged.

Static error and power
----------------------

``loop.static_error_ps`` is the magnitude of the mean phase error at the
detector inputs over the whole limit-cycle periods of the window run
(``loop.static_error``). A period runs from one change of the detector's
decision to the next change the same way, and the mean is taken from the
first such change in the window run's cycles in lock to the last,
early-to-late or late-to-early changes, whichever span more periods. The
bench prints the count as ``window_periods``. With fewer than two whole
periods it gives no static error and fails. On known records the mean over
whole periods is the record's offset, and the part periods before and after
it are left out.

``loop.power_mw`` is vdda's current times its voltage, averaged over the
whole reference cycles of the window run from lock cycle 1 to the last
edge before mon_arm rises (4 cycles), with the output running and the
monitor idle. vdda feeds
every analog block of the deck, so it is the whole analog power. The bench
fails with fewer than four such cycles. It is taken at tt, where the deck
carries the monitor's TDC.

5. Model agreement
==================

The model runs use the loop model (``bbpll.model``) with the fit of section 2,
weighted at N = 26 (``model.at_modulus``): the band table scaled by the
probe, the probe's divider fit and the detector's two balance points. The
table's fine bits and each of its four tracking bits (in fine codes, 1/4
times the bit's binary weight by design) are weighted
(``model_fits.code_weights``) to the DCO point runs at the held codes,
scaled to the deck. The tracking bits are weighted one by one because the
bank steps unevenly: at tt the points stepped 0.66 MHz from track 7 to 8 and
1.1 to 1.35 MHz elsewhere, and one tracking weight missed them by 0.095 fine
codes (65 ppm), against 0.044 with the bits weighted. The model's detector
decides against the balance point after the decision that it holds, as the
transistor latch does (loop model chapter, section 4).

Each model run starts from PRESET in the fine tracking gear at the same
codes, with its first feedback edge at its step run's first error, and takes
the same step in the same cycle. The start error is the only value taken
from the step run, as an initial condition. It runs at 500 steps a DCO
cycle. At 50, the DCO edge that launched the first feedback edge could land
one step (3 ps) late, and the start correction then moved every later edge
3 ps early. That edge still lands one step (0.3 ps) late for some start
requests, so the reachable start errors have gaps of one step, and a start
that falls in one is run again at 530 and then 470 steps a cycle.

The weights that each step run's own periods would give
(``model_fits.code_frequencies`` on its record) are printed as a same-run
diagnostic and are not used. Until this bench took its weights from point
runs, the model was weighted to those periods, so the figure compared the
model with the run it was fitted to.

``step_mismatch_pct`` (``loop.step_mismatch``) is defined as follows.

1. Each record holds the phase error at the detector inputs, one value per
   reference cycle from the first cycle in lock, so the two are aligned by
   cycle with no time shift. The model run is repeated, up to three times
   at each step count, with its request corrected by the secant of its last
   two misses (``loop.next_start_request``) until its first error is within
   0.05 ps of the step run's, and records that start more than 0.1 ps apart
   fail.
2. Each response is ``(before - error) / step``, where ``before`` is the
   record's error in the cycle before the step. It is about 1 in the step
   cycle and 0 once the step is pulled in.
3. The pull-in is compared cycle by cycle, from the step cycle up to the
   earlier of the two records' first decision flips after the step.
4. The overshoot and the return are compared as the move of each response
   since its own first flip, up to the later of the two second flips, where
   both records are back in their limit cycle (to the end of the records
   when one of them has not come back). Where within a cycle's slew the error
   crosses the balance decides whether a record flips a cycle early or late,
   and a difference of 0.01 ps there moved the whole overshoot by one cycle,
   so the overshoot is taken from each record's own flip. After the return
   the two limit cycles run at unrelated phases and are not compared.
5. The figure of each step is the largest absolute difference over both
   parts, in percent of the step, printed as ``step_mismatch_early_pct`` and
   ``step_mismatch_late_pct``. ``step_mismatch_pct`` is the worse of the two.

The error climbing back to the error before the step is not used to end the
pull-in, because it marks the pull-in only for a start at the detector's
balance point. On known records a response scaled by 1.5 gives 50%, a
response one cycle late gives 100%, and the same overshoot from a flip one
cycle later gives 0% in the overshoot. A record whose step cycle decides the
wrong way fails, and so do records of unequal length, a missing value, a
zero step, records that start apart, decisions that are not 0 or 1 or not
as long as the errors, a record that never flips after the step, and
records of which neither comes back.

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

The figures below come from the loop bench in the clean-clone CI run of
1d3d05e (schematic for the transistor runs, model for the settling and
model runs; no layout exists).

=============================================  ========  ========  ========
Figure                                         tt        ss_hot    ff_cold
=============================================  ========  ========  ========
band, start fine and tracking codes            16,137,7  29,129,9  9,132,9
probe's fine code                              136       129       132
deck over point run                            0.99903   0.99933   0.99921
divider delay (ps)                             132.4     7.0       116.1
divider duty                                   0.617     0.618     0.617
detector balance, early and late (ps)          -0.57,    -1.52,    -0.58,
                                               -0.83     -1.77     -0.83
settling run start (ps)                        250.3     250.2     247.1
settling run settled at cycle                  96        101       83
transistor start error (ps)                    0.18      -1.71     -2.28
lock rule: window, early, late, settling       pass      pass      pass
count and sign errors                          0, 0      0, 0      0, 0
sign_cycles_early, sign_cycles_late            8, 8      6, 6      7, 7
locked                                         1         1         1
static_error_ps (signed)                       -0.699    -1.488    -0.762
window_periods, cycles                         2, 6-20   2, 6-19   2, 5-18
power_mw (4 cycles)                            0.8173    --        --
step_mismatch_early_pct                        6.25      2.25      16.49
step_mismatch_late_pct                         2.83      2.21      2.07
monitor code in the window run                 75        no TDC    no TDC
=============================================  ========  ========  ========

The former form of the bench fitted a DCO law of its own, had a detector
model with one balance point, ran one window run of 16 cycles and one step
run with a 6 ps late step, and ended the comparison at the later first
decision flip. In the CI run of 8f5ea40 it read step_mismatch_pct of 2.91,
7.22 and 11.98% at tt, ss_hot and ff_cold, and a static error of 0.767,
1.580 and 0.650 ps over one limit-cycle period. The plot at tt
(``doc/lock_transient_tt.png``) is drawn from the record of 1d3d05e.

8. CPU
======

The CPU of each part, in seconds of one core, is given below for the runs
of section 7. Other jobs ran beside that CI run on up to four threads, so
these figures are compared only side by side. The bench prints the CPU of
each part on its ``cpu_s by part`` line.

========================================  ======  ======  =======
Part                                      tt      ss_hot  ff_cold
========================================  ======  ======  =======
fit, probe and held-code points           345     333     350
window run (27 cycles)                    783     521     603
early step run (26 cycles)                573     493     583
late step run (26 cycles)                 573     495     582
settling run (1148 ns, fourth core)       89      87      170
model runs                                37      40      34
whole bench, CPU                          2402    1970    2327
========================================  ======  ======  =======

The window run at tt carries the TDC and costs about 29 CPU s a cycle, the
runs without it about 19 to 22. The transistor runs set the bench's wall
time, with the window run at tt the longest. In the
earlier form the single run of 34 cycles at tt had not ended after the 40
minutes that signoff allows the bench in CI. A coarser time step in the deck
was tried twice and dropped (design notes, "Loop bench over the CI budget"
and "Loop bench past its time-out on another machine").
