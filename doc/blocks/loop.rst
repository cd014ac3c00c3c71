.. ----------------------------------------------------------------------------
.. loop.rst    loop bench, lock rule and model agreement
.. ----------------------------------------------------------------------------

==========
Loop bench
==========

1. Design
=========

The loop bench (``benches/loop.py``) closes the loop at one corner with two
runs that together stand in for a whole transistor run from a phase error to
lock. The transistor run simulates the whole analog top (761 devices) with the
logic through d_cosim. It starts in lock, takes a reference phase step and is
judged by the lock rule. The settling run uses the behavioural DCO and divider
with the transistor detector, starts 250 ps off and must settle. The loop model
is run beside the transistor run from the same codes and start error with the
same step, and the two step responses give ``step_mismatch_pct``. The bench is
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
Transistor run      whole deck (tt) or less the TDC (ss_hot,      761,     lock rule, counts, signs, static
                    ff_cold), 11 cycles in lock, step of          556      error, power and monitor (tt),
                    10 ps at cycle 1                                       divider fit, step response
Settling run        behavioural DCO and divider, transistor       26       settling from 250 ps
                    bbpd, 248 cycles, beside the transistor run
Model run           loop model, same codes, start and step        0        step response of the model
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
transistor run, the settling run and the model run is the scaled law's code
nearest 6.5 GHz in that band.

A second set of DCO point runs is made at the codes the transistor run will
hold: the preset fine code at tracking codes 4 to 12, and the fine codes
either side at tracking code 8. Scaled by the same ratio, they give the
tracking code of the start (section 3) and the model's fine and tracking
weights (section 5).

The divider's delay (modulo one DCO period) and duty come from the probe's
two feedback edges, for the settling run and for the model run. The same fit
of the transistor run is printed beside it. The detector's balance point
comes from a bisection on the transistor bbpd (``model_fits.fit_detector``).
Nothing is carried in from another bench, and no parameter of the model comes
from the transistor run it is compared with.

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
deck's cost follows its simulated time, so the probe and the transistor run
are each 9 ns shorter than with whole cycles. The cycles from the band change
at edge 3 stay whole, so that the probe times the DCO between the band and
the fine change, and the divider's release falls inside the cycle before the
start at the preset codes. With edge 3 also 1 ns after edge 2, the band
changed 1 ns before the fine code, the probe timed the DCO between them over
six periods only, and the start at ss_hot missed the detector's balance by
6.8 ps.

The settled bit skips the coarse tracking gear, so the transistor run is in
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

The first 16 cycles in lock carry no step and the monitor is idle in them.
They give the static error and the analog power (section 4). MON_CTRL is
written three cycles before the step, so that mon_arm rises in the cycle
before it and the monitor's first conversion starts at the step's edge. At
tt the conversion ends inside the run. The vernier TDC, 207 of the 761
transistors, is left out of the probe, where the monitor is never armed, and
of the transistor run at ss_hot and ff_cold, where no power row is held. The
front end stays, so the reference and the feedback carry the same load, and
the TDC's outputs to the logic are held low. This saves a quarter of those
runs' CPU.

The step moves every reference edge from lock cycle 16 on by 6 ps late, so
the error falls by 6 ps in that cycle and the fine tracking gear pulls it
back at about 0.6 ps a cycle on the code below the target. The 13 cycles
after the step hold the pull-in and the lock rule's final eight cycles.

4. Lock rule
============

``loop.locked`` is 1 only when both runs pass the lock rule, the settling run
has settled, and the transistor run has no count error and no sign error. The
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
first such change in lock cycles 0 to 15 to the last, early-to-late or
late-to-early changes, whichever span more periods. A window with no whole
period leaves the figure unknown and the bench fails. On known records the
mean over whole periods is the record's offset, and the part periods before
and after it are left out.

``loop.power_mw`` is vdda's current times its voltage, averaged over the
whole reference cycles from lock cycle 1 to the last edge before mon_arm
rises (14 cycles), with the output running and the monitor idle. vdda feeds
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
gear at the same codes, with its first feedback edge at the transistor run's
first error, and takes the same quiet window and step. The start error is
the only value taken from the transistor run, as an initial condition. It
runs at 500 steps a DCO cycle. At 50, the DCO edge that launched the first
feedback edge could land one step (3 ps) late, and the start correction then
moved every later edge 3 ps early.

The weights that the transistor run's own periods would give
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
   the transistor run's, and records that start more than 0.1 ps apart
   fail.
2. Each response is ``(before - error) / step``, where ``before`` is the
   record's error in the last cycle of the quiet window. It is about 1 in the step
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
corner on the first cell, before the tracking bank (commit 253364a;
schematic for the transistor run, model for the settling and model runs; no
layout exists). The figures of the present cell, from the sign-off run, are
in the datasheet, section 4.3, and the runs by hand on the present logic are
described in the design notes (section 8, "Settling run failed the period
check on one time step"). The three runs were made at the same time, each with its
second core for the detector fit and the settling run.

=============================================  ========  ========  ========
Figure                                         tt        ss_hot    ff_cold
=============================================  ========  ========  ========
band, preset fine code                         16, 143   31, 129   8, 159
deck over point runs                           0.99940   0.99985   0.99987
k_fine (per code)                              7.15e-4   5.77e-4   8.47e-4
divider delay (ps)                             132.7     7.3       116.7
divider duty                                   0.617     0.618     0.617
detector balance (ps)                          0.43      -0.04     -0.19
settling run start (ps)                        250.4     97.2      249.6
settling run settled at cycle                  186       41        136
transistor start error (ps)                    0.86      -1.36     3.18
lock rule, transistor run                      pass      pass      pass
lock rule, settling run                        pass      pass      pass
count and sign errors                          0, 0      0, 0      0, 0
locked                                         1         1         1
static_error_ps                                1.75      0.96      2.24
power_mw                                       0.448     0.404     0.488
step_mismatch_pct                              3.20      2.77      3.58
comparison window (cycles)                     1 to 6    1 to 6    1 to 7
monitor code in the transistor run             62        none      52
=============================================  ========  ========  ========

The static error is the mean over the transistor run's final eight cycles
(3 to 10), which hold the last cycles of the pull-in and the limit cycle
after it. The power is averaged over lock cycle 0, before mon_arm rises.
The divider delay is modulo one DCO period.

With the model's fine bits weighted to the deck's held codes and 500 steps a
DCO cycle, the model's error follows the transistor run's within 0.4 ps
through the pull-in at every corner (the plot at tt is
``doc/lock_transient_tt.png``). After it the two part at ff_cold by up to
5.4 ps, where the model stepped its code a cycle before the deck.

The settling run at ss_hot starts 97 ps off instead of 250 ps. Its start is
set from a probe run with the reset codes until the logic's PRESET codes
arrive, and at ss_hot the reset band runs 30% slower than the preset band.
This miss is open, and the settling figures at ss_hot show lock from 97 ps
only.

The transistor run at ff_cold starts 3.4 ps above the detector's balance
point, where the other corners start within 1.4 ps of it. The cause was
not found.

8. CPU
======

The CPU of each part, in seconds of one core, and the bench's wall time are
given below for the runs of section 7, on the first cell. In the sign-off
run of the present cell (6b185ac) the bench took 1267, 939 and 1075 CPU s at
tt, ss_hot and ff_cold, with the TDC left out at ss_hot and ff_cold. Six
simulations shared the machine's eight cores for most of the time.

========================================  ======  ======  =======
Part                                      tt      ss_hot  ff_cold
========================================  ======  ======  =======
DCO and detector fits, probe (21.9 ns)    373     344     381
transistor run (61 ns)                    942     813     1052
settling run (1084 ns, second core)       315     326     319
model run                                 13      21      12
whole bench, CPU                          1645    1506    1766
whole bench, wall                         1310    1155    1422
========================================  ======  ======  =======

The logic's reset synchroniser, added after this table was run, made the
probe and the transistor run one cycle longer each (25.9 and 65 ns).

The transistor deck costs about 15 CPU s a simulated ns. Its two runs set
the bench's wall time, 19 to 24 minutes, against the 40 minutes that
signoff allows it. The probe repeats the five cycles of the logic's start,
because the start phase cannot be set without them. A coarser time step in
the deck was tried twice and dropped (design notes, "Loop bench over the CI
budget" and "Loop bench past its time-out on another machine").
