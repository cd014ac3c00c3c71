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

3. Review of the first loop
===========================

The first complete loop was read as a whole (netlists, benches, logic and
waveforms) and its blocks were rerun at the corners and crossings, with ring
mismatch, doubled wire loads and the logic bench at extreme feedback duty. The
findings and the way each is handled are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A fine LSB of 0.061 to 0.081% of f gives a tracking limit cycle of
       3.5 to 4.5 ps rms with no noise at all, most of the 5 ps jitter limit.
     - high
     - A 4-bit tracking bank of a quarter of the fine unit below the fine
       bank (0.017 to 0.019% of f a code, dco bench), moved by the tracking
       gear, which carries into the fine code on overflow. The ring's banks
       are four times and its inverters 3.3 times wider, at 3.3 times the
       current. The limit cycle fell to 1.6 to 1.7 ps and the jitter to 1.9
       to 2.0 ps at the three corners (noise bench). A coarse tracking gear
       of the former step runs for 255 cycles after each entry, because the
       fine gear alone pulled in a PRESET start too slowly.
     - jitter and jitter_stretch rows (noise bench), dco bench tracking
       steps, fault dco_track_weight, phase noise by source plot
   * - V2
     - Under 10 mV threshold mismatch the vernier stops converting in 8 of
       20 seeds at the reset trims, and the trim search abandons exactly
       those parts on a time-out.
     - high
     - The search starts with ring A heaviest, counts a time-out as a code
       too large, rejects a wrapped vernier or a short interval, and tries
       the other ring's trim when one code reads too large. The trim range
       covers about 4.7 sigma of the ring mismatch at tt (monitor bench),
       and every seed calibrated in the monitor bench (3 a corner in CI, 30
       at tt and ss_hot outside CI). Not met: a trimmed LSB of at most
       2.5 ps at ss_hot (2.75 to 3.62 ps over 30 seeds). One trim code
       moves the LSB by about 0.84 ps there, and three search rules, each
       recorded with its figures in the design notes, either stayed above
       2.5 ps or pushed +60 ps past the 7-bit counter. A finer trim and a
       calibration interval that moves less over the corners are needed.
     - monitor_inl (monitor bench, CI seeds), make monitor-seeds record,
       logic bench trim cases (the 2.5 ps step is a listed miss)
   * - V3
     - loop.locked reads the lock flag that PRESET sets, so a loop drifting
       40 ps a cycle prints 1.
     - high
     - loop.locked comes from the runs alone: the error over the final eight
       cycles bounded and not growing, the code moving, every code step
       moving the feedback period the right way. settled_at bounds the
       spread.
     - lock_typical, lock_every_corner; pytest cases with a runaway, a stuck
       code, a hunting waveform and a wrong period sign
   * - V4
     - At 65% feedback duty the band search ends two bands low and the
       acquisition gear runs at 0.6 to 0.75 of the target for 30 us with no
       flag.
     - high
     - The 64-cycle edge count is checked at every acquisition window end.
       A count off by more than one restarts the band search with the
       output gated, band steps need the count in agreement, and the third
       restart sets band_fail.
     - logic bench: duties of 35 and 65% with divider delays of 50 and
       300 ps at every N, repeated restarts; cold starts in the model at
       every N (cold-start record)
   * - V5
     - With 16-cycle windows a band 4.4% slow counts 16 edges and reads as
       fast.
     - medium
     - Both feedback edges are counted, and a final 32-cycle count steps the
       band by one when it is off by more than half a band step.
     - logic bench: slow-band case, band distance 0 at every N from 13 to 26
   * - V6
     - The divider bench drives 10.0, 6.9 and 14.0 GHz, below the DCO's
       measured top.
     - medium
     - The bench runs the transistor DCO at band 31, fine 255 in the same
       run and drives the divider there.
     - divider_at_top_band
   * - V7
     - An output gate stuck open, an unfinished TDC conversion and a failed
       co-simulation smoke run all pass their benches.
     - medium
     - Edges while gated and wrong pulse counts add to output_glitches, the
       TDC bench fails on an unfinished or wrapped conversion, and smoke-run
       failures add to logic.failures.
     - output_glitches, tdc_lsb, logic_bench, with a pytest case for each
   * - V8
     - The dynamic lap counter holds its code about 32 ns at fast-hot, 2.7
       times the logic's read time.
     - medium
     - A static ripple counter of transmission-gate master-slave flops with
       keepers (130 devices). It held codes 85 and 42 through the whole
       51 ns window at ff_cold and at ff, 0.735 V, 110 C, 4.25 times the
       logic's 12 ns read time.
     - monitor bench hold run at ff_cold (CI), fast-hot crossing (make
       crossings)
   * - V9
     - The DCO's top band has about 9% margin at ss_hot and the bottom band
       5.5% at ff_cold.
     - medium
     - Ring inverters of 176 fins instead of 4 x 48 (they are mostly their
       own load), band capacitors at L = 42 nm for more on-state capacitance
       at the same off-state load, and an always-on bank of 26 fins. With
       doubled wire loads the top band reaches 7.41 GHz at ss_hot and the
       bottom band 2.79 GHz at ff_cold (dco point runs). At 160 fins the top
       band at ff_cold (15.9 GHz) outran the divider's count at N = 13.
     - dco rows and their doubled-wire rows, make crossings
   * - V10
     - The acquisition gear rings about +-60 ps for 90 cycles before lock.
     - medium
     - beta_a = 2, alpha_a = 32, chosen from the step response of a
       sampled-loop model of the gear: the limit cycle falls from 72 to
       40 ps and the error after lock from 338 to 63 ps.
     - cold_start rows, acquisition_bandwidth, model_agreement
   * - V11
     - The gear shift steps the fine code by up to 3 LSB, the monitor rounds
       its offset, MON_SUMSQ saturates, and late resolves past the detector
       bench's window at ss_hot with doubled wire loads.
     - low
     - The held proportional term goes into the integrator at the shift,
       the offset keeps its fraction, MON_SUM and MON_SUMSQ are 24 and 32
       bits wide. late never hung: it settles 149 ps after the reference
       edge at ss_hot with doubled wire loads, against the 3.93 ns that the
       logic allows before it samples late at the next reference edge less a
       70 ps flop setup. The detector bench's window is now half of that
       time and the bench fails when late leaves its rail before the next
       edge. No sizing was changed.
     - gear_shift_glitches; logic bench gear-shift and monitor cases;
       bbpd_offset_wire2 (stretch, now printed at every corner)

4. Review of the IP as built
============================

The IP as built, with the logic's flow in the sign-off run, was reviewed by
reading its netlists, benches, logic and flow scripts and the loop bench's
records, with short runs of its own cells and logic. The findings and the
way each is handled are listed below. "Open" marks a finding whose fix is
not yet in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - model_agreement compares the loop model with the transistor run that
       set its fine and tracking weights, so the two agree by construction
       and a fine-weight slip moves both.
     - high
     - The model takes the DCO law and its fine and tracking bit weights
       from DCO point runs at the held codes, scaled by the probe, the
       divider from the probe and the detector from its bisection, all
       before the transistor runs; the same-run weights are printed as a
       diagnostic only. With the step after the 16-cycle window in one run
       the row missed (38 to 66%), because the limit cycle's phase at the
       step is set by the frequency to about 10 ppm; the step now comes two
       cycles after the settled start in a run of its own (design notes,
       section 19). The fine-weight slip moves the row to 31.7% at tt, but
       its run of three loop benches does not fit CI's budget.
     - model_agreement; fault dco_fine_weight (caught by hand at tt,
       listed in signoff/pending)
   * - W2
     - static_phase_error is the signed mean of cycles 3 to 10 after the
       bench's own 10 ps step, in the coarse tracking gear.
     - high
     - A window run starts settled in the fine tracking gear and takes
       the mean over whole limit-cycle periods of 16 cycles with no step;
       the 6 ps step is taken in a step run beside it.
     - static_phase_error; make loop-wire2 at three corners (no whole
       period at ss_hot, open in signoff/pending)
   * - W3
     - Loss of lock misses DCO steps of 1% and more and a halved or stopped
       reference, because the edge count runs in the acquisition gear only.
     - high
     - The edge count runs in both gears. In the tracking gear a count off
       by more than one, a slip, or a 16-cycle quarter without exactly 16
       falling feedback edges clears lock and sets loss_of_lock. A watch in
       the feedback domain counts reference edges and gates the output when
       they stop.
     - logic bench cases with detection bounds: DCO steps of 1 to 5%
       (72 to 264 ns against 512 ns), reference jumps, a halved and a
       stopped reference, a monitor run, DIVN writes and a restart
   * - W4
     - The trimmed monitor LSB reaches 3.62 ps at ss_hot, and the INL is
       judged at 13 skews with an offset that the logic never applies.
     - high
     - Open. A trim search aimed at the operating corner, INL from the
       logic's own calibrated codes at every code step, symmetric
       calibration legs.
     - monitor_lsb_trimmed (open in signoff/pending), monitor_inl, make
       monitor-seeds
   * - W5
     - late leaves its rail 17 ps after the reference edge at ff_cold,
       inside the hold window of the flops that sample it on that edge.
     - medium
     - late is taken by a flop on the falling reference edge, 2 ns from any
       change of it. The PI filter and the sequencer form their next state
       for both decisions, so half a period holds the path from that flop.
       The loop's latency is unchanged.
     - flow_setup, flow_hold; detector bench settle limit (965 ps)
   * - W6
     - div_clk is constrained at 4 ns but runs at up to 1.2 GHz in the band
       search, and the Gray crossing is bounded by the reference period.
     - medium
     - div_clk is created at 830 ps, and the crossing is bounded by one
       div_clk period of datapath alone (-ignore_clock_latency).
     - flow_setup
   * - W7
     - The divider divides N = 13 by 14 at the 15.27 GHz top band at ff,
       0.735 V, 0 C with slow passives.
     - medium
     - Open. A faster first cell.
     - divider_at_top_band at the crossing (listed in signoff/pending),
       make crossings
   * - W8
     - The DCO's supply pushing of about 3% per 10 mV is stated nowhere.
     - medium
     - Pushing of 2.35 to 2.78% per 10 mV at the three corners and 15 to
       18 ps rms per mV of white supply noise in the datasheet; a regulated
       ring supply and a supply-insensitive bias weighed in the design
       notes (section 20) for a later block.
     - dco.pushing_pct_per_10mv, noise.supply_jitter_ps_per_mv and
       noise.supply_tone_ps (printed, no row)
   * - W9
     - The DCO's phase noise sits within about 2 dB of a ring's thermal
       bound and rests on one method.
     - medium
     - A transient of the DCO at tt with seeded cyclostationary noise
       currents at the ring nodes grows jitter at 1.044 times the noise
       bench's rate (within 30%); the ring's figure of merit lies 4.3 to
       5.5 dB above the thermal bound of an inverter ring.
     - make noise-check, recorded in noise (section 5)
   * - W10
     - CI at its budget with the flow fault outside it, and a logic larger
       than its job.
     - medium
     - The PI filter's products became shifts and conditional negates and
       the monitor keeps a 7 by 7 square of the code, with the sum of
       squares formed after the run (9582 to 8255 routed cells, 10071 with
       the later supervision and hold buffers). The flow stops at floorplan
       on an unconstrained endpoint, so both clock-port faults run in CI.
       CI took 961 s and 99.7 CPU minutes on 6211e8c, 3476 s and 269 CPU
       minutes on 0fb6c95 on a slower day with a sixth fault since taken
       out, and 1413 s and 139 CPU minutes on 5652925, within its budget.
     - flow_unconstrained and fault flow_script in CI; CI time in the
       datasheet
   * - W11
     - Gating closes with the code change, the monitor has no interlock
       with lock, a failed trim leaves the search flag set, rst_n has no
       synchroniser, and power is averaged over one cycle.
     - low
     - Logic parts fixed: one gated cycle before a code or modulus change,
       a monitor run aborted and flagged on a loss of lock, the search flag
       cleared on a failed calibration, a reset synchroniser, and a reset
       test with unknown inputs. Power is averaged over 14 whole cycles
       with the output running and the monitor idle.
     - logic bench cases, logic_reset; analog_power

5. Review of the supervised loop
================================

The review of the supervised loop took the IP with the lock supervision,
the logic's timing and the loop figures mended (W1 to W3, W5, W6 and W8 to
W11). Its six findings and the way each is handled are listed below. The
figures that a fix calls for are named here, and their values are those of
the sign-off run in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The model rows came from the model bench's own fits (band ends and
       nine fine points, binary fine bits, a tracking weight of 1/4, no
       probe), while model_agreement judged a second model that the loop
       bench fitted for itself. Against the same transistor step records
       the model bench's fits read 211.9% at tt, 68.8% at ss_hot and 9.4%
       at ff_cold (limit 20%). Its DCO table was 307 ppm fast against the
       deck at the probe's codes at tt, because its points ran at another
       time step and were never scaled to the deck, and its divider delay
       at ss_hot lay about one DCO period from the probe's.
     - high
     - One fit (``model.make_fits``), used by the model bench and the loop
       bench alike. The band table comes from 73 DCO point runs and is
       scaled by a probe of the whole transistor deck at the 6.5 GHz preset
       codes over a DCO point run beside it at the deck's time step (1.9 ps)
       over 26 periods. The fine and tracking bit weights come from DCO
       point runs at the codes held at each N (tracking codes 4 to 12, fine
       codes either side), scaled alike. The detector's balance points come
       from a bisection with the deck's drivers and loads, after a previous
       decision of the wanted history with the reference low for 2 ns as in
       the loop. The divider delay at N = 26 is taken from the probe,
       counted from the (N+1)th DCO edge after the restart, and at N = 13
       from its own divider run. The model chapter lists the run behind
       each parameter.
     - model_agreement, on the model that makes the model rows;
       model.deck_error_ppm (printed, no row); tests of the detector fit
       after each history and of the centred fine code
   * - X2
     - model_agreement ran from one early step to the first decision flip,
       about ten cycles of slew at one code, and saw nothing of the
       overshoot or the return into the limit cycle. A model 25 ppm off in
       frequency read 16.7% on a record shaped like tt's and passed. The
       model's detector decided 1 ps below its fitted balance, and the
       bisection missed the deck's balance by 1.0 ps at tt and about 1.8 ps
       at ss_hot.
     - medium
     - Two transistor step runs, a 5 ps reference step that makes the
       feedback early and one that makes it late, each at lock cycle 2 and
       run for 19 cycles after it, each with a model run beside it. The
       pull-in is compared cycle by cycle up to the earlier first decision
       flip, then the move since each record's own first flip up to the
       later second flip. step_mismatch_pct is the worse of the two sides.
       The model's detector samples the feedback itself with no gate ahead
       of its flops, and its threshold is the fitted balance after an early
       or a late previous decision, as the deck's latch has it.
     - model_agreement (loop.step_mismatch_pct, with
       loop.step_mismatch_early_pct and loop.step_mismatch_late_pct
       printed); tests of the comparison through the overshoot and of the
       detector model's threshold
   * - X3
     - The window run stayed inside the 3 ps dead zone of the sign check
       and the step run's error was early throughout, so only about six
       early cycles at tt were judged. A correction swapped for late errors
       alone passed, and the test meant to catch a swapped sign negated the
       whole record instead of the loop's correction.
     - medium
     - The late step run of X2 on transistors. The sign check judges every
       transistor run against the detector's balance point with a 2 ps dead
       zone, needs at least four cycles on each side and prints how many.
     - lock_typical, lock_every_corner; loop.sign_cycles_early and
       loop.sign_cycles_late (printed); test
       test_sign_check_catches_one_side_swapped
   * - X4
     - The 16-cycle quiet window held exactly one whole limit-cycle period
       at each corner and none at ss_hot with doubled wire loads, so the
       static error was one period's mean.
     - low
     - The window run holds 22 cycles in lock in CI and 36 in make
       loop-wire2. The static error is the mean over its whole limit-cycle
       periods, and the bench gives none with fewer than two.
     - static_phase_error; loop.window_periods (printed); make loop-wire2
       at three corners (datasheet, section 5.1: 2 to 4 periods, static
       error at most 2.834 ps)
   * - X5
     - The settling run was judged only from its settled cycle, with a comment
       that blamed the behavioural DCO for one-code steps that left its period
       unchanged. The DCO model alone moves its period by 0.104 ps on every
       one-code step. The code reaches the DCO about 195 ps after the DCO edge
       that starts a feedback period, so a one-code drop after a larger
       opposite move was flagged as a DCO that did not slow.
     - low
     - The period check skips a step whose previous step moved the other
       way. The settling run is judged from its first locked cycle. The
       comment is gone, and the design notes give the cause.
     - lock_typical, lock_every_corner (loop.settle_lock_cycle printed);
       tests test_drop_after_a_nudge_passes_with_the_latency and
       test_drop_after_a_nudge_with_the_dco_swapped_fails
   * - X6
     - The reset was released from a reference-clock flop into the feedback
       clock's counters and reference watch, with its removal on a false
       path. A PRESET start kept the band step of reset (48 codes), so a
       drift of 6% over 40 to 80 us raised loss_of_lock after PRESET. How
       long and how far the output runs off frequency after a loss of lock
       was stated nowhere.
     - low
     - The reset release is synchronised in the feedback clock's domain,
       whose recovery and removal checks time it. PRESET loads the band
       step through SEQ. The datasheet (section 4.1) gives how long and how
       far the output runs off frequency after a loss of lock.
     - logic_bench cases: 12 release phases, a 6% drift over 40 us after
       PRESET, 42 off-frequency records; flow_setup and flow_hold
   * - X7
     - At N = 13 the learned band step was 34 codes, not 123 (tt), and a
       band step in lock lost lock.
     - high
     - A band model with a learned scale maps each band step.
     - logic_bench drift cases, make drift-sweep
