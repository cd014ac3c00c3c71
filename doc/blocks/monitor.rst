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

The arbiter buffers both ring outputs through two inverters each and samples
ring B with ring A in a TSPC flop. A keeper nfet on the flop output holds
done once it has risen, and rst (a pull-up of nfin=4) overrides it. The
counter is seven TSPC toggle flops, each clocked by the state node of the
previous bit, with an inverter on every state node as the output. In the tdc
level a NOR of ring B and done clocks the counter, so the count freezes when
done rises and the code holds until rst.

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
221 transistors, as listed below.

=============================  ===========
Part                           Transistors
=============================  ===========
mon_front                      56
tdc_ring (two)                 40
tdc_arbiter                    23
lap_counter                    100
count gate and reset inverter  6
Total                          221
=============================  ===========

2. Results
----------

The figures below come from the schematic (transistors) with benches/tdc.py
at the default trim. One transient holds three conversions of 20, 40 and 60 ps
between the start and stop pins, each after its own reset, with 20 ps source
edges through inverter drivers, at a time step of at most 2.5 ps. Each
column is one run on 2026-12-21 on the 8-core machine shared with other
simulations (load average 4 to 5). The LSB (lsb_ps) is one over the
least-squares slope of code against the measured interval, and the offset is
the interval that the fit puts at code zero. The ring LSB (lsb_rings_ps) is
TA - TB from the free-running ring periods of the 60 ps conversion.

=================  ========  =========  =========  ==============
Figure             tt        ss_hot     ff_cold    tt, wire = 2
=================  ========  =========  =========  ==============
lsb_ps             1.818     2.500      1.481      1.818
lsb_rings_ps       1.777     2.473      1.480      1.776
offset_ps          5.45      10.00      3.95       9.09
period_a_ps        417.82    593.00     328.73     437.40
period_b_ps        416.04    590.52     327.25     435.62
code_20            8         4          11         6
code_40            19        12         24         17
code_60            30        20         38         28
cpu_s              93.8      91.8       77.0       69.0
=================  ========  =========  =========  ==============

The codes and the offset are those of a run at a 1 ps step at every
corner, and the ring periods are within 0.1 ps of it. A 4 ps step moved
code_20 and code_60 by one at ff_cold.

The LSB of the conversions is within 3 % of the ring LSB at every corner,
which is about what three codes over a 40 ps span can resolve. The offset is
4 to 10 ps. The arbiter flop decides while ring B still lags ring A by a few
picoseconds, because a data edge shortly after the clock edge still stops the
evaluation of the TSPC flop. The offset is constant and is removed by the
calibration.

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

The largest interval (skew +60 ps) is 189, 256 and 153 ps, so the ring
periods are 2.2, 2.3 and 2.1 times the largest interval. The largest code is
then about 102, 99 and 100, below the counter's 127. A conversion takes at most
127 laps of ring B, or 75 ns at ss_hot, inside the 32 reference cycles the
logic allows.

One end-to-end conversion of the whole monitor (transistors, div 40 ps ahead
of ref at the sources) was run at tt and ff_cold. It gave an interval of
88.3 ps and code 46 at tt, and 52.4 ps and code 32 at ff_cold, both within
one code of the LSB and arbiter offset above. With arm low and ref and div
running, the monitor drew 1.25 uA (0.9 uW) at tt and 1.35 uA at ff_cold.

The counter is dynamic. A counter run on its own at ss_hot (transistors,
five clock edges, then the clock held low as the count gate holds it after
done) kept its code for 50 ns and had lost it by 100 ns, because a leaking
state node of bit 0 makes a clock edge for the bits above. The logic must
therefore take the code within 50 ns of done. The end of conversion itself is
static, since the keeper holds done until rst.

3. Runs outside CI
------------------

An earlier form of the tdc bench, with one 60 ps conversion and the LSB taken
from the ring periods, was run once at the crossings, with the results below.

=====================================  ============  ===========  ====  =============
Crossing                               lsb_rings_ps  period_a_ps  code  code_expected
=====================================  ============  ===========  ====  =============
ss, 0.665 V, 0 C                       1.914         499.95       27    31
ff, 0.665 V, 110 C                     2.090         460.76       26    29
=====================================  ============  ===========  ====  =============

Passives against transistors were not run, and no mismatch was run. The
monitor bench over mismatch seeds (monitor_inl) is not built.

4. Swapped arbiter inputs
-------------------------

The tdc_lsb row is guarded by the fault tdc_arbiter_swap, which swaps the a
and b inputs of the arbiter in the tdc level. The flop then samples ring A on
the rising edge of ring B. Ring A started one interval earlier, so it is
already high at the first edge of ring B, and done rises on the first lap
(1.32 ns, 50 ps after the first rising edge of ring B at tt). Every code is 0.
The ring periods do not move, which is why the row takes its LSB from
conversions and not from TA - TB.

When every code is the same, the converter has made no step across the span
of intervals, so its LSB is at least that span. The bench then reports the
span (40 ps) as lsb_ps and prints no offset. A falling code gives a negative
LSB, which also fails the row. A conversion whose done never rises has no code
and is left out of the fit, and the bench fails when fewer than two
conversions finish.

The fault was applied to a copy of the project and the tdc bench was run
there (transistors), with the results below.

=================  ========  =========  =========
Figure             tt        ss_hot     ff_cold
=================  ========  =========  =========
lsb_ps             40.000    39.999     40.000
lsb_rings_ps       1.774     2.468      1.477
code_20            0         0          0
code_40            0         0          0
code_60            0         0          0
=================  ========  =========  =========
