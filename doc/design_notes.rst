.. ------------------------------------------------------------------------------
.. design_notes.rst    design failures and changes to the plan
.. ------------------------------------------------------------------------------

====================
bbpll design notes
====================

Each entry below is a failure met while the blocks were designed and
simulated, with its cause and the fix that was made. Section 1 lists where the
design departs from the plan and why, and section 2 the failures met while the
loop was closed.

1. Changes to the plan
======================

The plan was changed where a first cut showed it wrong or out of reach. The
changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Part
     - Plan
     - Design, and why
   * - dco band steps
     - Switched drive decoded to geometric steps of about 4.7% a band.
     - Binary drive slices with a switched band capacitor on each ring node.
       Three ways to geometric steps failed (section 3), so the steps fall
       from 12% at band 0 to 1.5% at band 31. The band capacitors keep the
       fine step within 15% over the bands, inside the 30% of design review
       R8.
   * - dco fine LSB
     - At most 0.04% of f.
     - 0.065 to 0.081% (dco bench). The fine range must cover the largest
       band step of 12%. The quantisation part of the jitter budget doubles;
       the jitter row waits for the noise bench.
   * - dco ring length
     - Twice the minimum length where speed allows.
     - Ring inverters at 21 nm, because at 42 nm the ring's own delay took half
       of the top-band period. The starving banks, which set the current, are
       at 96 nm.
   * - Divider duty
     - A duty cycle within 35 to 65% at every N.
     - An output flop in a glue cell (div_ext) widens the chain's pulse to a
       low time of 10 DCO periods (6 with the range extension), which gives
       38 to 62% over N = 13 to 26.
   * - Glue gates
     - Static glue may use kit cells.
     - Three small leaf cells of the project's own devices (div_ext, tdc_nor,
       monitor_inv), so that no transistor sits in a SPICE level.
   * - Monitor trims
     - Trim covers 25 ps in steps of at most 1 ps.
     - Steps of 0.48 to 0.84 ps and a range of 30 to 51 ps over the corners.
       The reset trims are 35 (ring A) and 32 (ring B), because ring A must
       carry more load than ring B for a positive LSB.
   * - Loss of lock
     - A run of equal signs longer than twice the tracking gear's longest run
       (about 8).
     - A run longer than 32, twice the lock rule's 16, and not checked for
       255 cycles after a gear shift. With 8, the tracking gear raised loss of
       lock while it pulled in the phase left by the acquisition gear.
   * - Detector inputs
     - A plain StrongARM on div and divb.
     - div and divb each enter through one inverter, crossed over, which
       cancels the tail's turn-on delay and moves the balance point from
       9.5 ps to within 0.5 ps of the reference crossing.
   * - Transistor loop run
     - Ten reference cycles on transistors.
     - Sixteen cycles, with a short probe run before them that sets the
       divider release and the reference phase, so that the run starts at the
       settling run's final phase error.

2. Closing the loop
===================

Transistor decks with the divider did not start
   The operating point of a deck with the TSPC divider failed with "timestep
   too small", because the TSPC loops have no DC solution with restart held.
   Every transistor deck of the loop bench starts with uic, the DCO's three
   ring nodes set by .ic and the divider held in restart.

A settling run from the acquisition gear lost its start error
   A PRESET start without the tracking bit restarts the divider from the
   logic, which overrides the bench's release, so the start error of 250 ps
   could not be set. The settling run starts in the tracking gear. The logic
   then sees 32 equal signs, raises loss of lock and returns to the
   acquisition gear, which settles the error and declares lock again.

Glue transistors in the SPICE levels
   The monitor's lap-clock NOR and reset inverter were first written as
   device subcircuits in the SPICE levels. They are now the leaf cells
   tdc_nor and monitor_inv, with the same devices.

Monitor trims disagreed between logic and circuit
   The logic reset ring A's trim to 0, where ring A is faster than ring B and
   the vernier never converts. The reset value is now 35, and the logic
   bench's monitor model takes its step of 1.8 ps and 0.6 ps a trim code from
   the tdc bench at tt.

Start phase of the transistor run missed by the DCO's start-up
   The first transistor run started 61 ps early instead of at the settled
   error. The reference had been shifted as a whole, so the logic's first
   clock, and with it the end of the DCO's slow start at band 0, moved too.
   The first reference edge is now fixed and only the later edges move. An
   attempt to pulse the reset at a fixed 10 ps instead left the logic in
   d_cosim with no outputs at all, so it was dropped.

Start phase one DCO period off
   The next run started 153 ps early. The probe had released the divider
   3 ps before a DCO edge, which its restart synchroniser did not see in time,
   while the main run released midway between edges. The main run now keeps
   the probe's release phase to the DCO edge before it.

Sign check one cycle late
   The first loop figures counted a sign error where the fine code moved in
   the right sense. The check compared a decision with the code two cycles
   later, while the logic reads late at the next reference edge and updates
   the code there. It now compares the code of the next cycle, and a test
   catches a check that looks one cycle too late.

Figures not read by signoff
   The first sign-off run read no figure from any bench, because the benches
   printed dco.fmin_ghz and the like. signoff takes the bench's name from the
   configuration and reads bare names (fmin_ghz = number). Every bench now
   prints bare names.

Settling not judged at ss_hot
   At ss_hot the logic declared lock at cycle 124 with 27 ps of error left,
   and the tracking gear took until cycle 138 to pull it in. The settling run
   of 160 cycles then had no full 32-cycle window of settled error. The run is
   now 200 cycles long.

Monitor conversion not finished at ss_hot
   A conversion at ss_hot takes about 12 reference cycles, and the monitor
   armed in the fourth cycle in lock did not finish within the 16 cycles. It
   is now armed in the first cycle in lock, and the power is averaged from
   the first cycle in lock until mon_arm rises.

Open weaknesses
   The acquisition gear rings with about 60 ps peak for some 90 cycles after
   loss of lock before the lock rule holds (lock transient at tt). At ss_hot
   with doubled wire loads the detector's late output sat between 0.52 and
   0.67 V for 4 ns in its bench, which a stronger SR latch output must fix.
   The DCO needs band 31 for 6.5 GHz at ss_hot and tops out at 7.08 GHz there,
   so an extracted layout (0.45 to 0.8 of the schematic's speed) would miss
   the top of the range.

3. Oscillator
=============

Shared starving rails with series segments
   The first ring shared one header and one footer bank between the three
   stages, with bypassed series segments to make the band steps geometric.
   The large segment devices decoupled the shared rails, the ring swung only
   from 0.12 to 0.5 V, and the band sweep lost monotonicity. The banks were
   made per stage and parallel only.

Band split in two segments
   Slices enabled per half of the band code (through a device on band4) put
   so much capacitance on the stage's source node that it acted as a charge
   reservoir. The LSB gave a 17% step and band 16 ran slower than band 15.
   The split was dropped.

Switched capacitor through an nfet
   A band capacitor switched by an nfet only charged to vdd minus the
   threshold, so it never turned on. With a pfet capacitor the ring stopped at
   its DC point at band 0. The band capacitors are now source-and-drain
   switched MOS capacitors.

Fine MSB weaker than the lower bits
   With the fine capacitors driven straight from the pins through 1 kΩ, code
   128 ran slower than code 127, because the ring's kick-back moved the
   source and drain of the large capacitors. Each fine and band bit now has a
   local inverter of one fin per four capacitor fins, and the fine bank sits
   on one node.

Time step collapse on long windows
   A point rerun with a longer window and a 17 ps maximum step ended with
   "Timestep too small". The maximum step is capped at 5 ps, and a collapse is
   rerun with a step four times finer.

Measure at the stop time
   ``.meas tran t_end find time at=TSTOP`` failed as out of interval at the
   exact stop time. The bench measures at 0.9995 of the stop time, which the
   run helper accepts.

4. Divider and retimer
======================

Output flop stuck high at the top band
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first output flop stored ``out`` and cleared it when a three-input decode
(half, c2, NOT c1) went low. At 10 GHz (tt) the decode settled about 60 ps after
the ck edge, and the clocked pull-up of the TSPC input stage had only the rest
of the low phase to raise its node. The flop never cleared, so ``out`` stayed
high and the retimed clock lost every edge after the first. The flop now stores
``outb``, so the fall event acts through the unclocked pull-down of the input
stage. Both set and fall are decoded one ck period early from signals that are
steady while c1 is high (mod1 AND c1, half AND c1), which keeps the high time.

Restart released on the wrong clock phase
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A synchroniser on the falling edge of ck released ``rst`` about 48 ps later at
10 GHz, on top of the next rising edge, and the output flop saw the release and
the edge at once. The synchroniser now runs on the rising edge, so ``rst``
settles half a period before the next edge. Cell 0 is held by its flop inputs
while ck runs, and cells 1 to 3 by pull devices on their z nodes while their
clocks are stopped.

Inverted half-cycle marker
^^^^^^^^^^^^^^^^^^^^^^^^^^

The half flop's pull-down network was written as NOT D, so the marker ran in
antiphase and the output fell three periods after it rose. An inverter was
added after the flop.

Backstop on mod1 cut the output pulse
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A backstop that cleared the output on mod1 fired in the period after the rise,
because mod1 stays high across the start of the divider cycle. It was removed.
A search over the cell states found no signal that is low through the whole
high time and high before the next rise for every N from 8 to 31.

Bench deck did not start
^^^^^^^^^^^^^^^^^^^^^^^^

The operating point of the deck failed (TSPC loops without a clock edge), and
the bench clock inverters, written without junction areas, gave a time step
too small on their internal node. The bench starts with ``uic`` under restart,
and its own devices carry junction areas and a wire load on every node.

Retimer crossing skew over 1.5 ps at ss_hot
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With both splitter inverters at nfin=2 the qb fall led the q rise by 1.8 ps at
ss_hot (6.9 GHz, detector and monitor input replicas as load), against the
1.5 ps of design review R7. The pass-gate path was the faster one. The first
inverter of the true path was raised to nfin=3, which left 0.2 ps at ss_hot,
0.1 ps at tt and under 0.1 ps at ff_cold in a retimer-only run.

Coarse sweep step stopped the bench at ff_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

To save CPU the duty sweep was tried at 18 points a cycle. At ff_cold the run
stopped at 75 ns with a time step too small on the bench clock driver. The
sweep runs at 25 points a cycle, which completed at all three corners.

5. Detector
===========

The StrongARM stalled near balance.
   When the winning input fell after evaluation had started, its output node lost its path to ground and both outputs hung near mid-rail for over 100 ps. A weak nfet of nfin=1 with its gate at vdda between the two input drains keeps the winner pulled low through the other input device.

The decision point was 9.5 ps after the ref crossing at tt.
   With rail-to-rail inputs the latch decides only when its outputs reach the regeneration point, about two gate delays after the tail turns on. An slvt tail and input pair brought it from 13 ps to 9.5 ps. One inverter on each of div and divb delays both inputs by about the same time, which moved the balance point to 0.4 ps at tt and within 0.2 ps at ss_hot and ff_cold, because both delays scale together over the corners. Two inverters overshot it to -7.6 ps.

6. Output buffer
================

The swing was 68% at ss_hot.
   An output inverter of nfin=24 could not slew 60 fF within half a period at 6.5 GHz. nfin=64 lvt gives full swing.

The gate glitched at ss_hot (66 short pulses).
   The flops and latch of minimum rvt devices were too slow at 0.665 V and 110 C, and the latch closed with its node at mid-rail. With lvt devices and clock inverters of nfin=4 the latch settles 36 ps after ckd falls at ss_hot, against a half period of 77 ps.

The first glitch counter counted every clean edge as a runt.
   It flagged the part of an edge between vdd/2 and the rail band. A runt is now counted only after the signal has settled in a rail band and comes back to it without crossing vdd/2, and a test covers the clean case.

7. Monitor
==========

Switched capacitor trim
  The first trim load was an nfet switch in series with a capacitor. With the
  switch off the capacitor node has no DC path, and the operating point came
  out as NaN. The load is now a pfet varactor with source and drain on the
  trim bit.

Trim step
  With rings of nfin=1 a single trim fin moved the period by 3 ps against the
  1 ps allowed. The ring stages are now nfin=5 at L=125n, which gives about
  0.6 ps a fin at the same period.

Cold operating point
  At 0 C the operating point failed with NaN in the counter and the mux. In
  reset the input stack node of each counter bit sat between two off pfets,
  the deselected mux stack floated whenever its data input was low, and the
  arbiter keeper had a stack node with both devices off. Each counter bit now
  has a reset tie on that node, each mux stack has a tie pfet on its select,
  and the keeper is a single nfet that the reset pull-up overpowers. The ring,
  arbiter and counter stack nodes that sit at vdd minus a threshold still
  defeat the default sparse solver at ff_cold, so the tdc bench uses KLU.

Mux path skew
  The first mux (NAND into NAND) gave the reference path 10 ps more delay than
  the div path, which the calibration would have read as offset. The input
  position of the output NAND and the START clock load on ref caused it. A
  mirrored output NAND and a dummy load on div bring the difference to about
  1 ps.

8. Logic
========

The entries below record failures met while the logic was brought up on the
Icarus testbench (behavioural DCO, divider and detector) and in the d_cosim
build.

d_cosim ports above 32 bits
^^^^^^^^^^^^^^^^^^^^^^^^^^^

A wrapper with a 33-bit input and a 36-bit output was planned. Verilator lists
ports by C type before declaration order, and the ngspice Verilator shim sets
and reads bits with a shift of an int, so a 64-bit port would lose every bit
above 31. The wrapper now has byte-wide ports, declared most significant first.
All of them are of one C type, so the node lists of d_cosim read as the two
planned vectors. The build checks the port order in the generated header.

vlnggen and the -sv option
^^^^^^^^^^^^^^^^^^^^^^^^^^

``ngspice vlnggen -sv ...`` printed the banner and built nothing, because
ngspice parsed -sv as its own option. The build passes ``--`` before the
script name.

Fine search misread by the restart offset
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A cold start at N = 13 ended with the fine code pinned on the wrong band. The
first feedback edge after a divider restart comes anywhere within one DCO
period, which at 3.25 GHz equals a frequency error of about 48 fine codes over
a four-cycle wait. The coarse decision at code 224 was misread, and the later
binary steps could not undo it. The steps after the first three are now
redundant (20, 16, 11, 6 and 3 codes with waits of 8, 16 and 32 cycles), so a
misread step is undone by the next ones. Steps below the resolution of a
32-cycle wait were dropped.

Band failure above the DCO range
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A target three times above the DCO range set no band_fail. The fine search
wraps at such errors and reads noise. The band search now counts once more at
band 0 or 31 and fails when the count is off by more than an eighth.

Loss of lock after a band step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

During an 8% drift the band step moved the fine code by a learned step that
was off by up to 5 codes. The tracking gear took more than 32 cycles to pull
that in and raised loss_of_lock. After a band step the tracking gear now runs
with the acquisition gains until the lock rule holds again, with lock and the
output kept.

Loss of lock at the gear shift
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Right after lock, and after a PRESET start with a divider restart, the
tracking gear sometimes ran more than 32 equal decisions while it pulled in
the phase left by the acquisition gear. Runs are not checked for 255 cycles
after a gear shift.

Cold start over 3 us
^^^^^^^^^^^^^^^^^^^^

With the learned band step added, cold starts took up to 2.99 us in the
testbench. The lock rule is now checked every 16 cycles over the last 64, the
neighbour search starts from the expected code, and a search that leaves an
outer eighth reuses its code for the band step instead of a neighbour search.
The longest cold start in the testbench is now 2.6 us.

9. Loop model
=============

Wide d_cosim ports
   A stand-in logic with a 33-bit input and a 36-bit output port lost its
   upper bits in d_cosim. The ngspice Verilator shim sets and reads bits with
   ``1 << n`` on an int, which fails from bit 31 up. The logic wrapper uses
   ports of at most eight bits, which were checked to map in order.

d_source start time
   A d_source file whose first row was not at time zero left every output
   unknown for the whole run, with no message. The stimulus table now starts
   at time zero.

Start phase from the DCO phase alone
   Moving the DCO's initial phase by whole cycles did not move the feedback
   edges, because the divider counts DCO edges from time zero and the output
   repeats every cycle. The start error is now set by releasing the divider
   from the bench, with the DCO phase covering only the fraction of a period.

Step control stall
   The settling run with the transistor detector stopped at 265.05 ns with
   "timestep too small" at the logic's output change 50 ps after a reference
   edge. With a max step of exactly 1 ps, the time point reached by 50 steps
   from the adc_bridge event landed about 1e-21 s short of the logic's
   breakpoint, and the step left over could not be solved. The max step is now
   0.987 ps, away from every round delay of the bridges and the logic, and the
   same run passes.

Hard code thresholds in the DCO
   While the stall above was chased, the DCO's hard bit thresholds were
   replaced by a tanh decode, because a hard threshold steps the slope of the
   phase node at a code edge. The first form of the decode divided by the
   supply and failed the operating point during source stepping, so its width
   is floored at 5 mV.

XSPICE limits
   adc_bridge refuses delays below 1 ps and d_pulldown drives a single node,
   so the bridges use 1 ps and one pull-down node feeds every idle input.
