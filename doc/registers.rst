.. ------------------------------------------------------------------------------
.. registers.rst    bbpll_ctrl registers, sequencer states and ports
.. ------------------------------------------------------------------------------

=====================================
bbpll_ctrl registers and logic ports
=====================================

1. Register port
================

The logic is configured over a synchronous port clocked by ref. A write takes
effect at the ref edge where reg_we is high, and reg_rdata follows reg_addr
without a clock. Every register is 16 bits wide. Fields not listed read as
zero and ignore writes.

rst_n is asserted asynchronously and released through two ref flops, so the
logic acts from the third rising ref edge after rst_n rises. A write must
come no earlier than that edge. The feedback edge counters and the
stopped-reference watch run on div_clk and are released by a second
synchroniser on div_clk, two rising div_clk edges after the ref side. They
count from the third rising div_clk edge after it, well before the first
count window of any start, and need no wait of the register port.

The register map is given below.

======= ============= ======= ===================================================
Address Register      Access  Content
======= ============= ======= ===================================================
0x0     CTRL          RW      commands, manual band and acquisition hold
0x1     DIVN          RW      feedback division ratio N
0x2     GEAR_ACQ      RW      acquisition gear gains
0x3     GEAR_TRK      RW      tracking gear gains
0x4     PRESET        RW      start codes and start mode
0x5     MON_CTRL      RW      monitor commands, sample count and trims
0x6     STATUS        R, W1C  flags and current codes
0x7     CODES         R       current band and fine codes
0x8     MON_MIN       R       smallest monitor value
0x9     MON_MAX       R       largest monitor value
0xA     MON_SUM       R       sum of monitor values, bits 15:0
0xB     MON_SUMSQ     R       sum of squared monitor values, bits 15:0
0xC     MON_OFS       R       calibrated monitor offset
0xD     SEQ           RW      sequencer state, restart count and band step
0xE     MON_SUM_HI    R       sum of monitor values, bits 23:16
0xF     MON_SUMSQ_HI  R       sum of squared monitor values, bits 31:16
======= ============= ======= ===================================================

2. Fields
=========

2.1 CTRL
--------

Bits 0, 1 and 3 are commands that act in the cycle of the write and are not
stored. Bits 2 and 4 are stored, and a start written together with them
already sees the new value. The fields of CTRL are listed below.

===== =========== ===== ========================================================
Bits  Field       Reset Description
===== =========== ===== ========================================================
0     start       0     start the loop (section 3)
1     restart     0     cold start, ignoring PRESET
2     manual_band 0     a cold start skips the band search and starts the fine
                        search in the PRESET band
3     trim        0     trim search of both rings, followed by a calibration
4     hold_acq    0     keep the acquisition gear after lock
===== =========== ===== ========================================================

2.2 DIVN
--------

The division ratio is held in the field below.

===== ====== ===== =============================================================
Bits  Field  Reset Description
===== ====== ===== =============================================================
4:0   n      26    feedback ratio, 13 to 26
===== ====== ===== =============================================================

A write outside 13 to 26 is refused and sets STATUS.err. A valid write while
the loop runs gates the output, clears lock and restarts from the band search
(section 3). The divider takes the new ratio one ref cycle after the write,
and is programmed as in the table below.

======== ======= ==================
N        div_ext div_p
======== ======= ==================
16 to 26 0       N - 16
13 to 15 1       N - 8 (bit 3 is 0)
======== ======= ==================

2.3 GEAR_ACQ and GEAR_TRK
-------------------------

Both gear registers share the layout below. The integrator holds the whole
frequency word, the fine code and the tracking code together, with eight
fraction bits below the fine code. One fine LSB is four tracking LSB, and
the gains are given per detector decision.

===== ===== ======== ======== ==================================================
Bits  Field ACQ rst. TRK rst. Description
===== ===== ======== ======== ==================================================
3:0   beta  2        1        proportional gain, 1/4 fine LSB (ACQ) or 1
                              tracking LSB (TRK)
11:4  alpha 32       4        integral gain, 1/256 fine LSB (ACQ) or 1/64
                              tracking LSB (TRK)
15:12 code  -        8        GEAR_TRK only: tracking code loaded with every
                              fine code (starts, fine search)
===== ===== ======== ======== ==================================================

The acquisition gear updates every fourth cycle on the sum of four decisions,
and its proportional term holds until the next update. It moves the fine
code and holds the tracking code. At the reset gains, four agreeing decisions
move the fine code 2 LSB through the proportional term and 1/2 LSB through
the integrator.

The tracking gear updates every cycle and moves the tracking code. At the
reset gains it steps 1 tracking LSB through the proportional term and 1/16
tracking LSB through the integrator. A tracking code that would pass 15 or 0
carries one fine code and moves back by four, so the fine code moves only on
a tracking overflow. For the first 255 cycles after it is entered (the
coarse tracking gear) both tracking gains are four times larger, which is
the step of one fine LSB. The coarse gear pulls in the phase left by the
acquisition gear, a divider restart or a PRESET start, and the rule of equal
decisions for loss of lock (section 3.1) is not applied during it.

At the shift from the acquisition to the tracking gear the held proportional
term is added to the integrator, so the shift moves the frequency word by no
more than the coarse tracking gear's own step (about 1 fine LSB).

2.4 PRESET
----------

The fields of PRESET are listed below.

===== ======= ===== ============================================================
Bits  Field   Reset Description
===== ======= ===== ============================================================
4:0   band    16    band code at start, and manual band
12:5  fine    128   fine code at start
13    track   0     start in the tracking gear, locked, output enabled
14    align   0     with track, restart the divider before tracking starts
15    settled 0     with track, start in the fine tracking gear at once,
                    without the coarse tracking gear
===== ======= ===== ============================================================

The tracking code at start is GEAR_TRK.code.

2.5 MON_CTRL
------------

Bits 0 and 1 are commands and are not stored. The fields of MON_CTRL are
listed below.

===== ========= ===== ==========================================================
Bits  Field     Reset Description
===== ========= ===== ==========================================================
0     calibrate 0     measure the offset over the sample count
1     run       0     accumulate over the sample count
3:2   samples   1     sample count 2^(2 x samples + 2), 4 to 256
9:4   trim_a    35    ring A trim, mon_trim_a; the trim search writes it
15:10 trim_b    32    ring B trim, mon_trim_b; the trim search writes it
===== ========= ===== ==========================================================

2.6 STATUS
----------

Writing 1 to a W1C bit clears it. The fields of STATUS are listed below.

===== ============ ====== =======================================================
Bits  Field        Access Description
===== ============ ====== =======================================================
0     lock         R      lock declared
1     loss_of_lock W1C    lock lost in the tracking gear (section 3.1) or a
                          stopped reference while locked
2     band_fail    R      no band reaches the target, output gated
3     cal_fail     W1C    a monitor conversion or trim search failed, or a run
                          was aborted
4     err          W1C    DIVN write outside 13 to 26
9:5   band         R      current band code
13:10 track        R      current tracking code
14    ref_stop     W1C    the reference stopped (section 3.2)
15    mon_abort    W1C    a monitor run that started in lock lost it and was
                          aborted
===== ============ ====== =======================================================

loss_of_lock and band_fail are also cleared by the next start, restart or
valid DIVN write. cal_fail and mon_abort are also cleared by the next
calibrate or run command, and err by a valid DIVN write.

2.7 SEQ
-------

SEQ holds the DCO band model's scale as a band step: the step in fine codes
from fine code 128 of band 16 to the code of the same frequency on band 17.
A band step in lock moves the fine code by the model's step at the band and
code where it is taken, which the scale sets for every band (datasheet,
section 4.2). A cold start learns the scale and replaces the written one. A
start from PRESET learns none, so the band step of an earlier cold start
must be written back before such a start if the loop is to step bands in
lock (for example after a drift of the supply or temperature). The fields of
SEQ are listed below.

===== ========= ====== ===== =====================================================
Bits  Field     Access Reset Description
===== ========= ====== ===== =====================================================
7:0   band_step RW     55    band step from band 16 to band 17 at fine code 128,
                             in fine codes. A write of 27 to 120 (a model
                             scale of 0.5 to 2) loads it, and any other value
                             is ignored
11:8  restarts  R      0     restarts from the acquisition gear since the last
                             start or lock
15:12 state     R      0     sequencer state, as seq_state (section 3)
===== ========= ====== ===== =====================================================

The reset value of 55 is the step of the transistor DCO at tt. Without a
write a start from PRESET steps bands with it, which leaves up to 1.1% of
frequency error at the lowest bands at ff_cold and can raise loss_of_lock.

2.8 Read-only registers
-----------------------

Monitor values are the lap code minus the calibrated offset, in 1/256 of a
code. The read-only registers hold the fields below.

======= ====== ===================================================================
Address Bits   Description
======= ====== ===================================================================
0x7     7:0    fine code
0x7     12:8   band code
0x8     15:0   MON_MIN, two's complement, 1/256 code
0x9     15:0   MON_MAX, two's complement, 1/256 code
0xA     15:0   MON_SUM bits 15:0; the 24-bit sum is two's complement, 1/256 code
0xE     7:0    MON_SUM bits 23:16, sign-extended into bits 15:8
0xB     15:0   MON_SUMSQ bits 15:0; the 32-bit sum is unsigned, 1/256 code squared
0xF     15:0   MON_SUMSQ bits 31:16
0xC     14:0   offset, mean code of the last calibration, 1/256 code
======= ====== ===================================================================

The offset is the exact mean of the calibration codes for every sample count.
Neither sum saturates: 256 samples of 127 codes give 8.3e6 in MON_SUM and
1.06e9 in MON_SUMSQ, inside their 24 and 32 bits.

A run that starts in lock stops at the cycle in which lock falls. It sets
cal_fail and mon_abort, and writes MON_MIN = 32767 and MON_MAX = -32768, a
pair with the minimum above the maximum that no run produces. MON_SUM and
MON_SUMSQ keep the values of the last run that finished.

MON_SUMSQ is the sum of the squared values over 256, rounded down once for
the whole run, so it is exact to its last bit for every sample count. The
monitor forms it from the codes' sum and sum of squares in 15 ref cycles
after the run's last conversion, and MON_SUMSQ reads partial values over
those cycles. MON_MIN, MON_MAX and MON_SUM take their values at the last
conversion. A command written before the 15 cycles end is ignored, as one
written during the conversions is.

3. Start and sequencer states
=============================

A write of CTRL.start chooses the start mode from PRESET. PRESET counts only
when it was written after the previous start or restart. The start modes are
listed below.

======================= ========================================================
Condition               Start
======================= ========================================================
PRESET written, track   tracking gear at the PRESET codes, locked, output on
PRESET written          acquisition gear at the PRESET codes, output gated
manual_band             fine search in the PRESET band, output gated
otherwise               band search, fine search, acquisition, tracking
======================= ========================================================

The sequencer state is read in SEQ and driven on seq_state. Its encoding is
given below.

===== ==================================================================
Value State
===== ==================================================================
0     idle, codes follow PRESET, divider running
1     band search or its count check, settling
2     band search or its count check, counting feedback edges
3     fine search, divider restart
4     fine search, waiting for the decision
5     divider restart before a gear
6     acquisition gear
7     tracking gear, or the acquisition gains after a band step in lock
8     band failure, output gated
9     one cycle with the output gated before a restart
10    fine search, waiting for the band model's code to search at
===== ==================================================================

A start, restart or valid DIVN write while the output runs, and a restart
from the acquisition gear in lock, first clears out_en and lock and holds
every code for one ref cycle (state 9). The codes and the divider ratio move
at the next edge, so the output buffer is gated a whole reference period
before the DCO changes.

The shift from the acquisition to the tracking gear is the change of seq_state
from 6 to 7 with lock high. lock rises when the lock rule holds over the last
64 cycles: the sum of the decisions within +-16, no run of equal decisions
longer than 16, the fine code clear of its outer eighths, and 64 +- 1 feedback
edges.

The acquisition gear restarts the band search with the output gated when the
feedback edge count of a full 64-cycle window is off by more than one, or when
the fine code stays at an end for 32 cycles. The third such restart after a
start, or after the last lock, sets band_fail instead. A band step in the
acquisition gear needs a count in agreement and the fine code in an outer
eighth through a whole window. A cycle slip in the acquisition gear moves the
integrator 4 codes in the direction that the slip shows.

3.1 Loss of lock
----------------

In the tracking gear, lock is cleared, loss_of_lock set and the acquisition
gear entered with the output running when any of the conditions below holds.
The feedback edges are counted in the acquisition and tracking gears.

=================================================================  ===============
Condition                                                          Detected after
=================================================================  ===============
more than 64 equal decisions, after the coarse tracking gear       64 cycles
a 64-cycle window with a feedback count off by more than one       64 cycles
a quarter window (16 cycles) without exactly 16 falling feedback   1/(2e) cycles
edges
a slip of two feedback cycles since the last quarter mark          2/e cycles
=================================================================  ===============

In lock the falling feedback edges lie 35 to 65% of a period from the
reference edges, so a frequency error e moves one onto a reference edge
within 1/(2e) cycles plus a quarter window. The loss of lock during the 255
cycles of the coarse tracking gear is taken from the counts only. The logic
bench measured 72 to 264 ns for DCO steps of 1 to 5% and reference jumps of
2%, and 142 ns for a halved reference (logic bench of this revision, RTL).

3.2 Stopped reference
---------------------

The reference edges are counted modulo 16 and passed to the feedback clock as
a Gray code. When 16 feedback edges pass with no change, the feedback domain
clears out_en and lock at once and sets loss_of_lock if lock was high. The
feedback keeps running at the held codes, so at 250 MHz this takes about
70 ns (74 ns in the logic bench). The held sequencer outputs do not move
while the reference is stopped, so the gates cannot glitch.

When the reference returns, the sequencer sees the flag on its third edge,
sets loss_of_lock and STATUS.ref_stop and starts a band search with the
output gated. The feedback domain lifts its own gate only after eight
reference counts, by which time the sequencer holds out_en low itself. The
output stays gated until lock is declared again.

4. Holding the acquisition gear
===============================

With CTRL.hold_acq set, the lock rule still declares lock and enables the
output, but the filter stays in the acquisition gear (seq_state 6 with lock
high). Clearing hold_acq shifts to the tracking gear at the next 16-cycle
window end. A start from PRESET without the track bit, written together with
hold_acq (CTRL = 0x11), measures the acquisition gear's bandwidth at the PRESET
codes. In the held gear the count check, the pinned-code restart and the band
steps stay active.

5. Monitor trim search
======================

CTRL.trim starts a search of both ring trims in calibration mode. It begins
with all of the trim load on ring A (trim_a = 63, trim_b = 0), so that ring A
is the slower ring whatever the mismatch, and moves the load to ring B, which
shrinks the vernier step and raises the code. The search keeps the largest
calibration code that is at most 76. A conversion that times out counts as a
code too large, and so does a code lower than the one before, which means that
the lap counter wrapped. Below code 6 a step takes 4 codes off ring A and puts
4 on ring B, and below code 12 it moves 2 and 2. From code 12 on a step moves
one ring by one code, ring B when the load (63 - trim_a + trim_b) is even and
ring A when it is odd, because the binary trims of the two rings do not add up
evenly, and a stride of 4 near code 24 can more than double the code. When a
one-code step reads a code too large, the other ring's one-code step from the
kept trims is tried before the search ends. Under mismatch the carry of one
ring from 32 to 31 can move the step by three codes' worth, and the other
ring's step then keeps the search going. When the search succeeds, both trims
are written to MON_CTRL and a calibration follows.

The upper limit of 76 keeps a +60 ps error inside the 7-bit counter at the
fast corner, where the calibration interval is shortest (92 ps). It leaves the
trimmed step at the slow corner between 2.75 and 3.62 ps over 30 mismatch
seeds (document Monitor over 30 mismatch seeds).

The search sets cal_fail and leaves MON_CTRL and MON_OFS unchanged when any of
the conditions below holds.

====================================================  ==========================================
Condition                                             Typical cause
====================================================  ==========================================
load 0 reads 0                                        calibration interval far too short
load 0 reads more than 15                             ring A faster than ring B at every trim
load 0 not done within 8 ref cycles of mon_arm        no conversion, or a count past 127
kept code outside 48 to 76                            trim range too small for the mismatch
kept code more than twice the code accepted before    calibration interval far too short
====================================================  ==========================================

At load 0 the step is the whole trim range (36.6, 51.2 and 30.4 ps at tt,
ss_hot and ff_cold) plus the ring mismatch. A good monitor reads 2 to 12 there
over three sigma of mismatch at every corner, and takes at most 15 laps of
ring B (9 ns at ss_hot) to do so. A count past 127 takes at least 40 ns. Near
its end the search moves one trim code a step, and a good monitor's code then
grows by less than half, because its calibration interval spans about 190 to
250 trim codes.

6. Co-simulation ports
======================

The d_cosim wrapper bbpll_ctrl_cosim takes one input vector and gives one
output vector, written most significant bit first in the d_cosim node lists.
The input bits are listed below.

======= ==============
Bits    Signal
======= ==============
32      rst_n
31      ref
30      late
29      div_clk
28      mon_done
27:21   mon_code[6:0]
20      reg_we
19:16   reg_addr[3:0]
15:0    reg_wdata[15:0]
======= ==============

The output bits are listed below.

======= ================
Bits    Signal
======= ================
46:42   band[4:0]
41:34   fine[7:0]
33:30   track[3:0]
29:26   div_p[3:0]
25      div_ext
24      div_restart
23      out_en
22      mon_arm
21      mon_cal
20:15   mon_trim_a[5:0]
14:9    mon_trim_b[5:0]
8       lock
7       loss_of_lock
6       band_fail
5       cal_fail
4       err
3:0     seq_state[3:0]
======= ================

All outputs change on the rising edge of ref, except that out_en, lock and
loss_of_lock are also gated from div_clk while the reference is stopped
(section 3.2).
