.. ------------------------------------------------------------------------------
.. design_review.rst    findings of the plan's design reviews
.. ------------------------------------------------------------------------------

=======================================
bbpll design review findings
=======================================

1. First review of the plan
===========================

The plan was reviewed before design work began, by reading and arithmetic on
concrete cases. The findings and the way each is handled are listed below.
"Not yet built" marks a row or bench case that comes with a later part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one cycle of loop latency the bang-bang limit cycle (+++---, or
       eight cycles with the integral path) gives at most 21 sign changes in
       64 cycles, so a lock rule of 24 changes never fires.
     - high
     - Lock on a balanced sign count: sum of signs within +-16 over 64
       cycles, longest run at most 16, fine code clear of the outer eighths.
     - logic bench, limit-cycle cases; cold_start rows (not yet built)
   * - R2
     - An acquisition gain slow enough for 25 MHz of bandwidth needs 2,000 to
       30,000 cycles to pull in the 3% left by the counting band search.
     - high
     - A fine search of eight binary steps after the band search leaves about
       0.2%. The acquisition gear updates every fourth cycle on the mean of
       four decisions.
     - acquisition_bandwidth and cold_start rows (not yet built)
   * - R3
     - At N = 20 the band search can end one band low, the fine code pins and
       band_fail stays clear, so the output stays gated for good.
     - high
     - The fine search spans the whole fine range and steps the band when it
       ends pinned. band_fail is set only at band 0 or 31.
     - logic bench, target just above a band edge
   * - R4
     - A pulse-swallow chain gives a feedback pulse two DCO periods wide, so
       the detector reads early in only 8% of phases and pull-in fails.
     - high
     - The retimed feedback clock has a duty cycle within 35 to 65% at every N.
     - divider_duty (divider bench)
   * - R5
     - A temperature drift of 8% exceeds the fine range, and a DIVN write
       while locked leaves the loop stranded with no restart.
     - high
     - While locked, an outer-eighth fine code steps the band by the learned
       band step. A DIVN write or a pinned fine code restarts the search.
     - logic bench, drift and DIVN cases
   * - R6
     - The monitor, DCO and loop benches were under-budgeted about ten times,
       which would exceed CI's time limit.
     - high
     - Every bench is budgeted at 0.02 s per device per simulated ns and
       prints its device count and simulated time.
     - bench logs; CI wall time in each landing's record
   * - R7
     - Decision point and div/divb skew are gate delays that grow 1.45 times
       at ss_hot, giving 10.7 ps of static error against 10 ps.
     - medium
     - The budget is held at ss_hot (decision point at most 4 ps, skew at
       most 1.5 ps).
     - static_phase_error (loop bench)
   * - R8
     - If switched capacitance supplies half of the band range, the fine step
       varies 2.1 times over the bands and the band overlap or the jitter
       fails.
     - medium
     - Bands are set mainly by switched drive in geometric steps, so the fine
       step varies by at most 30%.
     - dco_band_overlap (dco bench); jitter (not yet built)

2. Second review of the plan
============================

A second reading of the plan and the specification gave the cases below.
Each was checked against the logic as built, in the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With N = 13 and the DCO at 3.25 GHz, a DIVN write of 26 during
       acquisition halves the feedback rate. The detector then alternates,
       the sign count balances and lock is declared at half the frequency.
     - high
     - Every accepted DIVN write gates the output and restarts the band
       search, in any state. Lock also needs 64 +-1 feedback edges in the
       64-cycle window.
     - logic bench: DIVN at three points before lock, DIVN while locked,
       feedback at half rate
   * - S2
     - The fine search ends near code 233, inside an outer eighth but not at
       an end. The band is kept, the lock rule never holds, and the output
       stays gated for good.
     - high
     - A fine result in an outer eighth steps the band toward the target
       before acquisition, and so does a code that settles there during
       acquisition.
     - logic bench: target above the bottom of a band, acquisition in an
       outer eighth
   * - S3
     - A band 7% off and a 65% duty cycle make the first fine steps, with a
       wait of 8 cycles, read the wrong sign, so the search runs away from
       the target.
     - high
     - The first three steps wait 4 cycles, and the later steps overlap
       (20, 16, 11, 6, 3 codes) so that a misread early step is undone.
     - logic bench: cold start at N = 13 (failed before the fix); cold
       starts at extreme duty in the model (not yet built)
   * - S4
     - The band step in fine codes is never measured, so a band step while
       locked moves the code by a guess, and an 8% drift loses lock.
     - medium
     - While the output is gated, the target's code is also found on the
       neighbouring band and the difference is kept as the band step.
     - logic bench: learned band step, 8% drift
   * - S5
     - Ring mismatch of about 8 ps at one sigma exceeds the 3 ps period
       difference, and no trim search exists on the chip, so many parts
       never convert.
     - high
     - Calibration searches the trims with mon_done and mon_code alone,
       aiming for codes 48 to 80.
     - logic bench: trim search; monitor_inl bench (not yet built)
   * - S6
     - A target 1.5 band steps away makes the fine search run twice, which
       takes cold start to 3.4 us.
     - medium
     - When the first three fine decisions agree toward an end, the band is
       stepped and only those three steps are repeated.
     - logic bench: manual band two below the target; cold_start rows
       (not yet built)
