monitor
=======

1. Design
---------

The monitor measures the interval between a reference edge and the next
feedback edge with the relative-jitter scheme of on-chip jitter test
(Embedded Test Circuits and Methodologies for Mixed-Signal ICs, sections
5.2.4 to 5.2.9 and 5.4.2). The front end (mon_front) turns one reference edge
into START and one feedback edge into STOP. Two triggered rings (tdc_ring)
then run from START (ring A, slow) and STOP (ring B, fast), and the lap
counter (lap_counter) counts the laps of ring B until the arbiter
(tdc_arbiter) sees ring B lead ring A. The code is the number of laps, and the
interval is the code times the LSB (TA - TB).

In mon_front, START is a TSPC flop clocked by ref with arm as its data. STOP
is a second TSPC flop with START as its data, clocked by div through the delay
D (a NAND mux and four inverters at L=80n). D guarantees that START is already
high when the first div edge reaches the STOP flop, even with div 60 ps ahead
of ref. With cal = 1 the mux passes ref instead of div, so STOP comes from the
same reference edge and the code holds only the constant offset (D and the
difference of the two clock-to-Q delays). The mux output NAND has two mirrored
stacks, and div carries a dummy gate load equal to the START flop clock on
ref, so both mux paths have the same delay. Both flops are cleared while arm
is low.

Each ring is a NAND of trig and the last stage followed by four inverters
(nfin=5, L=125n). The ring stops with its output low while trig is low and
starts on the rising edge of trig with a rising output edge about half a
period later. The trim load is six pfet varactors on the middle node (gate on
the node, source and drain on the trim bit, nfin=1 to 32), so a trim bit at 1
adds load and slows the ring.

The arbiter buffers ring A through two inverters into the clock of a TSPC
flop. Ring B reaches the flop's data input as a pulse that starts at its
rising edge and ends three inverters later (l=80n, about 60 ps at tt),
through a NOR of the buffered ring B and its delayed copy. The flop therefore
reads ring B high only just after one of its rising edges. With a plain
buffer the flop read the previous high half of ring B as a catch-up once the
interval came within about 20 ps of half a ring period, which a +60 ps error
reaches at every corner. A keeper nfet on the flop output holds done once it
has risen, and rst (a pull-up of nfin=4) overrides it.

The counter is a ripple counter of seven static toggle flops. Each bit is a
master-slave flop of transmission gates that toggles on the rising edge of its
clock. Each latch closes a keeper inverter through a transmission gate in the
other clock phase, so every node is driven whether the clock is held high or
low. Bit 0 is clocked by the count gate and a local inverter, and every other
bit by the buffered state of the bit below and its complement (that bit's
output). In reset an nfet clears the master node and a pfet sets the slave
node of every bit, whatever the clocks, so the reset state is unique.
In the tdc level a NOR of ring B and done clocks the counter, so the count
freezes when done rises and the code holds until rst.

The pins of each cell and level are listed below.

=============  ==============================================================================
Cell           Pins in order
=============  ==============================================================================
mon_front      vdda vss ref div arm cal start stop
tdc_ring       vdda vss trig t5 t4 t3 t2 t1 t0 out
tdc_arbiter    vdda vss a b rst done
lap_counter    vdda vss ck rst q6 q5 q4 q3 q2 q1 q0
tdc            vdda vss start stop rst ta5..ta0 tb5..tb0 done c6..c0
monitor        vdda vss ref div arm cal ta5..ta0 tb5..tb0 done c6..c0
=============  ==============================================================================

The default trim loaded at reset is ta = 35 and tb = 32. The monitor holds
263 transistors, as listed below.

=============================  ===========
Part                           Transistors
=============================  ===========
mon_front                      56
tdc_ring (two)                 40
tdc_arbiter                    31
lap_counter                    130
count gate and reset inverter  6
Total                          263
=============================  ===========

2. Results
----------

The tdc bench (benches/tdc.py) converts intervals of 20, 40 and 60 ps
between the start and stop pins at the default trim, each in a deck of its
own from reset, with 20 ps source edges through inverter drivers, at a time
step of at most 2.5 ps. Each deck pauses 0.7 ns after done rises, so that
the code is seen to hold over the last 0.5 ns, and runs at least 5 ns past
the start edge, so that the rings are still timed when done rises on the
first laps. A converter whose done never rises runs to the end of a window
sized for the slowest corner. The LSB (lsb_ps) is one over the
least-squares slope of code against the measured interval, and the offset
is the interval that the fit puts at code zero. The ring LSB (lsb_rings_ps)
is TA - TB from the free-running ring periods of the 60 ps conversion.

The figures below come from the schematic (transistors) with the bench's
former deck, one transient that held the three conversions, each after its
own reset (``python3 benches/tdc.py --corner C``, and ``SIGNOFF_WIRE=2`` for
the last column). Each column is one run on the shared machine with other
simulations running (load average 3 to 6). Run side by side with that
former deck, the present decks gave the same codes, LSB, offset and ring
periods at every corner and wire load, and a ring LSB within 0.002 ps, with
38.3 ns simulated at tt against 49.8 (design notes, section 16, "Block
benches with the same figures"). The cpu_s row is that of the former deck.

=================  ========  =========  =========  ==============
Figure             tt        ss_hot     ff_cold    tt, wire = 2
=================  ========  =========  =========  ==============
lsb_ps             1.739     2.500      1.481      1.818
lsb_rings_ps       1.778     2.474      1.480      1.776
offset_ps          -4.64     -7.50      -4.94      -5.45
period_a_ps        417.82    593.00     328.73     437.40
period_b_ps        416.04    590.52     327.25     435.62
code_20            14        11         17         14
code_40            26        19         30         25
code_60            37        27         44         36
cpu_s              157.7     131.0      151.4      109.5
=================  ========  =========  =========  ==============

The offset is negative because ring B must lead ring A by a few picoseconds
before the flop reads the pulse high. Each conversion therefore takes a few
laps more than the interval alone needs, and the bench's windows allow 12 ps
of interval for them.

The LSB of the conversions is within 3 % of the ring LSB at every corner,
which is about what three codes over a 40 ps span can resolve. The offset is
constant and is removed by the calibration.

The trim was measured on single rings loaded by an arbiter input (transistors,
codes 0, 1, 2, 31, 32, 33 and 63), with the results below.

=====================================  ========  =========  =========
Figure                                 tt        ss_hot     ff_cold
=====================================  ========  =========  =========
step of bit 0 (ps)                     0.59      0.84       0.48
step from code 31 to 32 (ps)           0.56      0.81       0.45
range, code 0 to 63 (ps)               36.6      51.2       30.4
=====================================  ========  =========  =========

The front end was run on its own (transistors, inverter drivers on ref and
div, one driver a pin) at five skews from 0 to -90 ps and in calibration. The figures below give the
interval from START to STOP.

=====================================  ========  =========  =========
Figure                                 tt        ss_hot     ff_cold
=====================================  ========  =========  =========
interval at zero skew (ps)             129.1     195.8      93.3
interval with div 60 ps early (ps)     69.1      135.7      33.7
interval in calibration (ps)           128.1     194.5      92.4
earliest div edge still caught (ps)    < -90     < -90      -70
=====================================  ========  =========  =========

The largest interval (skew +60 ps) is 189, 256 and 153 ps. With the data
pulse in the arbiter, a false decision needs an interval close to a whole
ring period (417, 593 and 328 ps), and the monitor bench below converts the
whole range at every corner. A conversion takes at most 127 laps of ring B,
or 75 ns at ss_hot, inside the 32 reference cycles the logic allows.

The trim and front-end figures above and the end-to-end conversion below
were measured before the data pulse was added to the arbiter, and the rings
and the front end have not changed since. One end-to-end conversion of the
whole monitor (transistors, div 40 ps ahead of ref at the sources) was run at
tt and ff_cold. It gave an interval of
88.3 ps and code 46 at tt, and 52.4 ps and code 32 at ff_cold, both within
one code of the LSB and arbiter offset above. With arm low and ref and div
running, the monitor drew 1.25 uA (0.9 uW) at tt and 1.35 uA at ff_cold.

The counter and the end of conversion are static. The counter holds its code
while the count gate holds its clock after done, and the keeper holds done,
both until rst. The logic reads the code at most 12 ns after done, and the
monitor bench measures the hold (section 3.3).

3. Monitor bench
----------------

3.1 Method
~~~~~~~~~~

The monitor bench (benches/monitor.py) measures the INL of the whole monitor
under mismatch, calibrated by the logic's own trim search, for the
specification's row monitor_inl. Every FinFET of the monitor gets a threshold
offset (delvtrand) drawn from a Gaussian of 10 mV sigma, one draw a device,
on a copy of the cell netlist. Rings A and B are separate copies with their
own draws. CI runs seeds 1, 2 and 3 at every corner. Each seed goes through
the steps below, all on transistors except the search.

* The front end (mon_front with ring trigger loads) is run at 13 skews from
  -60 to +60 ps and in calibration, one instance each, with ref and div from
  inverter drivers. The skew and the START-to-STOP interval are measured at
  the pins.
* Both rings run free with the arbiter and count gate as load, one trim code
  a segment, at codes 0, 32 and 63. The logic's controller
  (bbpll_monitor_ctrl) runs its trim search in Icarus
  (logic/tb/monitor_trim_tb.sv) against a vernier model that converts with
  these periods, interpolated between measured codes, and the calibration
  interval. The codes the search ends on are then measured, and the search is
  repeated until every code it moves one step at a time has been measured.
* A short pilot conversion of the rings, arbiter and count gate (about 12
  laps) at the trims found first gives the arbiter's decision threshold. The
  lap at which done rose sets it. The search is repeated with the model's
  interval corrected for the threshold.
* One long conversion at the trims then found gives the edge times of both
  rings lap by lap. Its interval is the largest of the 13, so that every lap
  used comes before done, which changes the load of ring B. The run stops
  when done rises. The lag of ring B behind ring A falls by one LSB a lap,
  and the LSB is minus the slope of the lag over the laps of the range.
* The long conversion's own threshold repeats the search once more, and a
  second long conversion follows when the trims move.
* The INL at each skew is the calibrated value (the continuous code of the
  skew's interval less that of the calibration interval) less the skew over
  the LSB, and the figure is its largest magnitude. Continuous codes leave
  out the quantisation of a single conversion. The codes of the whole range
  must stay within 1 to 126.

A seed whose trim search fails, whose conversion does not end, or whose codes
leave the counter's range fails the row. The bench then prints every figure
it has, prints no inl_lsb, and exits non-zero, because such a monitor has no
transfer to judge. The counter itself is not in the long conversion, and the
code read at its end is the count of lap clock edges before done, which the
tdc bench and the hold run check against the counter.

3.2 Results
~~~~~~~~~~~

The results of the CI seeds are given below, from
``SIGNOFF_DIR=$PWD python3 benches/monitor.py --corner C`` run in a folder of
its own (transistors). The CPU time is for the whole corner, on the shared
machine (load average 3 to 6), and at ff_cold it includes the hold run of
section 3.3 (about 40 s).

=======  ======  ======  ======  =========  ========  ========  ==========
Corner   Seed    trim_a  trim_b  Cal. code  LSB (ps)  INL LSB   Codes
=======  ======  ======  ======  =========  ========  ========  ==========
tt       1       25      38      75         1.853     0.34      43 to 108
tt       2       32      34      63         2.218     0.26      36 to 91
tt       3       31      33      67         2.158     0.62      40 to 95
ss_hot   1       25      38      62         3.341     0.23      45 to 81
ss_hot   2       31      33      71         2.971     0.24      51 to 92
ss_hot   3       31      33      60         3.618     0.55      44 to 77
ff_cold  1       27      37      70         1.435     0.44      29 to 113
ff_cold  2       32      33      63         1.593     0.42      26 to 102
ff_cold  3       31      32      68         1.553     0.72      30 to 107
=======  ======  ======  ======  =========  ========  ========  ==========

Every seed calibrated at every corner. The figures per corner are below.

=====================  ========  =========  =========
Figure                 tt        ss_hot     ff_cold
=====================  ========  =========  =========
inl_lsb                0.618     0.545      0.718
calibrated             3         3          3
lsb_max_ps             2.218     3.618      1.593
cpu_s                  233.0     262.7      249.6
=====================  ========  =========  =========

Seed 2 at tt meets the carry of ring A from 32 to 31, where that ring's
period moves by 1.6 ps against 0.58 ps a code elsewhere. The search's step
there takes the code from 41 to 78, and the search then moves ring B instead
(the logic's register description, section 5).

The INL is almost the same at every skew of a seed. It is the error of the
offset calibration, the difference between the mux paths of ref and div in
the front end under mismatch (up to about 2 ps). The vernier itself is linear
within about 0.1 LSB over the range.

The trimmed LSB reaches 3.6 ps at ss_hot. The search keeps the largest code
that is at most 76, and one trim code moves the step by about a third of an
LSB, so the kept code lies between about 57 and 76. The LSB at ss_hot after
trimming is therefore not held at 2.5 ps, and tdc_lsb, which is taken at the
default trim, does not cover it. A window of codes cannot hold it either,
because the +-60 ps range must stay inside the 7-bit counter at ff_cold, where
the calibration interval is 2.1 times shorter than at ss_hot. A finer trim
step and a calibration interval that moves less over the corners would be
needed, and neither was built.

3.3 Lap counter hold
~~~~~~~~~~~~~~~~~~~~

The logic reads mon_code on the third ref edge after done (a two-flop
synchroniser, then the state machine), so at most 12 ns after done. At fast
process corners the bench runs two counters with their count gates (seed 1
mismatch), clocks them at 270 ps a lap, under the fastest lap of ring B at
ff_cold (about 312 ps at trim 0), stops them at codes 85 and 42 with done, and
watches every bit for 50 ns. A bit is lost below 70 % of vdd for a one and
above 30 % for a zero. The bench fails when a code is wrong or the shorter
hold is under three times the read time.

=====================  ==========  ====================
Figure                 ff_cold     ff, 0.735 V, 110 C
=====================  ==========  ====================
hold_code_85           85          85
hold_code_42           42          42
hold_ns                51.1        51.1
hold_margin            4.25        4.25
=====================  ==========  ====================

A hold of 51.1 ns is the whole window, so neither code moved at either
corner. The fast-hot column comes from the monitor part of the crossings run
(``python3 benches/crossings.py --bench monitor``), where the three seeds
also calibrated, with an INL of at most 0.65 LSB (document Corner crossings).
The dynamic counter that the static one replaced lost a bit 30 ns after done
at that crossing.

4. Runs outside CI
------------------

An earlier form of the tdc bench, with one 60 ps conversion and the LSB taken
from the ring periods, was run once at the crossings, with the results below.

=====================================  ============  ===========  ====  =============
Crossing                               lsb_rings_ps  period_a_ps  code  code_expected
=====================================  ============  ===========  ====  =============
ss, 0.665 V, 0 C                       1.914         499.95       27    31
ff, 0.665 V, 110 C                     2.090         460.76       26    29
=====================================  ============  ===========  ====  =============

Passives against transistors were not run for the tdc bench. The monitor
bench was run over seeds 1 to 30 at tt and ss_hot (``make monitor-seeds``),
and its results are in the document Monitor over 30 mismatch seeds. Every
seed calibrated at both corners. Seed 4 at tt reads an INL of 1.59 LSB, over
the specification's 1.5 LSB, from a 2.7 ps difference of the mux paths under
mismatch, and the worst seed at ss_hot reads 1.39 LSB. The trimmed LSB lies
between 1.66 and 2.39 ps at tt and between 2.75 and 3.62 ps at ss_hot.

5. Swapped arbiter inputs
-------------------------

The tdc_lsb row is guarded by the fault tdc_arbiter_swap, which swaps the a
and b inputs of the arbiter in the tdc level. The flop then samples the pulse
of ring A on the rising edge of ring B. Ring A rose one interval earlier, so
its pulse is still high at the first edge of ring B, and done rises on the
first lap. Every code is 0.
The ring periods do not move, which is why the row takes its LSB from
conversions and not from TA - TB.

When every code is the same, the converter has made no step across the span
of intervals, so its LSB is at least that span. The bench then reports the
span (40 ps) as lsb_ps and prints no offset. A falling code gives a negative
LSB, which also fails the row. A conversion whose done never rises fails the
bench.

The fault was applied to a copy of the project and the tdc bench was run
there (transistors), with the results below. The tt column is from the
present arbiter. The ss_hot and ff_cold columns are from the arbiter before
the data pulse was added, and were not rerun.

=================  ========  =========  =========
Figure             tt        ss_hot     ff_cold
=================  ========  =========  =========
lsb_ps             40.000    39.999     40.000
lsb_rings_ps       1.774     2.468      1.477
code_20            0         0          0
code_40            0         0          0
code_60            0         0          0
=================  ========  =========  =========
