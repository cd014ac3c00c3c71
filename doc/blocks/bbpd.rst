.. ----------------------------------------------------------------------------
.. bbpd.rst    bang-bang detector cell and its bench
.. ----------------------------------------------------------------------------

bbpd
====

1. Design
---------

The detector is a StrongARM latch evaluated on the rising edge of ref, followed by a NAND SR latch and an output inverter (late). Its two halves are mirror images, and div and divb each enter through one inverter of nfin=2, so the two inputs carry the same load. The inverter on div drives the divb-side input and the one on divb drives the div side, which keeps the polarity of a plain StrongARM.

The pins of the cell are listed below.

=====  ======  ==================================================
Pin    Dir     Description
=====  ======  ==================================================
vdda   supply  0.7 V
vss    supply  ground
ref    in      reference, evaluation on the rising edge
div    in      retimed feedback clock
divb   in      complement of div
late   out     1 when div is still low at the ref rising edge
=====  ======  ==================================================

The devices are listed below. Every device has L = 21 nm and its junction areas, and every internal node carries one wire load.

==========  ===================  =========  ====  ========================================================
Device      Function             Model      nfin  Reason
==========  ===================  =========  ====  ========================================================
N1          tail                 nmos_slvt  12    turns on low on the ref ramp
N2, N3      input pair           nmos_slvt  8     gm 4 times the latch pair's, the inputs set the decision
N4, N5      latch nfets          nmos_slvt  2     small output capacitance, fast regeneration
N6, N7      latch pfets          pmos_slvt  2     restore the losing node within 20 ps
N8, N9      precharge            pmos_slvt  1     ref is low for 2 ns
N10         short, gate at vdda  nmos_slvt  1     holds the winner low after its input falls
N11 to N14  input inverters      rvt        2     delay equal to the tail's turn-on
N15 to N22  NAND SR latch        slvt       1     light load on outa and outb
N23, N24    late inverter        rvt        2     drives late and the logic input
N25, N26    dummy inverter on q  rvt        2     loads q as the late inverter loads qb
==========  ===================  =========  ====  ========================================================

2. Timing of late
-----------------

The logic takes late into one flop on the falling edge of ref_clk, and the PI filter, the lock detector and the sequencer read that flop at the next rising edge. A decision made at one reference edge is taken half a period later and acted on a reference period (4 ns) later, as it would be with flops on the rising edge. The filter and the sequencer form their next state for both decisions from their registered state, and late only selects one, so half a period is enough for the path from the flop. In the loop's transistor deck, ref and late reach the logic (d_cosim) through adc_bridge models with equal 1 ps delays at vdd/2. In the loop model the detector model delays late by the transistor detector's fitted resolution time and holds it for the period.

The settle limit of late (SETTLE in the bench) is derived from that sampling time as given below.

===================================================================  =======
Item                                                                 Value
===================================================================  =======
Half a period, from the decision's edge to the falling edge          2000 ps
Setup allowed (DFFASRHQNx1 at ss needs at most 69 ps)                70 ps
Time left for late and the logic's input path                        1930 ps
Settle limit of late, half of the time left                          965 ps
===================================================================  =======

The other half is kept for the path from the late pin to the flop, which the logic's flow checks against a 300 ps input budget on late. The StrongARM precharges while ref is low, and the SR latch holds late through it, so late is steady at the falling edge.

late first leaves its old rail 17 to 39 ps after the ref crossing (late_move_ps in section 3), about 2 ns from the falling edge that takes it, so the hold time of the kit's flops and the insertion delay of the logic's clock tree leave no hazard. Flops on the rising edge needed 17 to 26 ps of hold at 20 ps clock and 40 ps data slews (up to 74 ps at ss with the slowest slews) behind the tree's delay, which the late input would not have met. A minimum input delay of 17 ps from the port with the flow's hold repair was tried instead, and OpenROAD stopped in that repair (design notes, section 18).

3. Results
----------

The figures below come from the schematic (transistors) with benches/bbpd.py, run once at each corner and wire load from a run folder of its own, as ``SIGNOFF_WIRE=W SIGNOFF_DIR=$PWD python3 benches/bbpd.py --corner C`` (W = 1 or 2). The bench reads the cell netlist built by ``make netlists``. ``signoff sim signoff/bbpll.toml bbpd --corner ss_hot`` gave the same figures for the row of doubled wire loads (offset_ps = 1.63, at most 10 ps).

decision_ps is the div-minus-ref skew of the rising edges at the cell pins where late flips. A positive value means the detector calls early while div still lags by less than that. offset_ps is its magnitude. late_settle_ps is the latest time after the ref crossing at the cell pin at which late entered the band within 10% of its new rail, over every run of the bench. late_move_ps is the earliest time at which late left the band of its old rail, over the runs that started from a rail.

===============  ======  ======  =======  ======  ======  =======
Figure           tt      ss_hot  ff_cold  tt      ss_hot  ff_cold
wire             1       1       1        2       2       2
===============  ======  ======  =======  ======  ======  =======
decision_ps      0.19    -0.54   -0.35    -0.22   -1.63   -0.49
offset_ps        0.19    0.54    0.35     0.22    1.63    0.49
late_settle_ps   75.5    120.4   54.3     89.8    148.6   63.2
late_move_ps     23.0    32.4    17.2     27.0    39.1    19.7
power_uw         0.869   0.873   0.973    1.027   1.038   1.123
runs             14      14      15       14      14      15
devices          32      32      32       32      32      32
sim_ns           15.60   15.60   15.86    15.60   15.60   15.86
cpu_s            37.8    40.6    42.0     39.2    42.1    43.7
===============  ======  ======  =======  ======  ======  =======

The bench fails when late is not within 10% of a rail at the settle limit in any run, or when it leaves its rail between the settle limit and the next edge of the 250 MHz run. Every run above passed with the settle limit of 1965 ps that the logic's earlier sampling on the rising edge set. With the falling-edge flop the limit is 965 ps, and the bench at tt and wire 1 passed again with the figures of the table (settle_limit_ps = 965). The other corners were not rerun with the new limit. The slowest case, 149 ps at ss_hot with doubled wire loads, is 15% of the new limit, so the sizes were not changed.

The runs of the bench are a bisection of the source skew from -30 to 30 ps down to 0.1 ps, one or two runs on each side next to the balance point started from the opposite level of late (so that late moves in both directions where the StrongARM resolves slowest), and three reference periods at 250 MHz with the feedback 30 ps late, early and late. The bisection runs start from the SR latch's operating point, which is a rail at ss_hot and ff_cold and the balanced latch at tt (q = qb = 0.33 V). Each run of one decision lasts 260 ps, and a run in which late is still moving then is run again for longer, up to the settle limit.

The balance point was found with one set of input drivers (rvt inverters of nfin=2 fed with 20 ps ramps). A slower retimer output edge will move it, and no mismatch was run.

4. Runs outside CI
------------------

The balance point moves with the level that late held before the edge, because the SR latch's NAND gates load outa and outb differently in its two states. The runs below were made by a short script outside the project around the bench's decision deck, with the latch set before the edge (or left at its operating point, as in the bench) and the same bisection, and give decision_ps in ps. The two levels differ by 0.18 to 0.30 ps. The runs are not part of CI.

===============  ========================  ==========  ==========
Corner and wire  From the operating point  late was 0  late was 1
===============  ========================  ==========  ==========
tt, wire 1       0.19                      0.31        0.07
ss_hot, wire 1   -0.54                     -0.54       -0.78
ff_cold, wire 1  -0.35                     -0.05       -0.35
tt, wire 2       -0.22                     -0.10       -0.34
ss_hot, wire 2   -1.63                     -1.63       -1.81
ff_cold, wire 2  -0.49                     -0.25       -0.49
===============  ========================  ==========  ==========

The runs below were made with an earlier form of the bench, before its drivers had junction areas (which moved the balance point at tt from 0.43 to 0.19 ps), and were not repeated. Mismatch was set with delvtrand on every device of the cell, drawn with a 10 mV sigma from seeds 1 to 3.

===========================================  =============
Run                                          decision_ps
===========================================  =============
tt, div drivers nfin=1                       -0.21
tt, div drivers nfin=4                       0.74
ss, 0.665 V, 0 C                             1.42
ff, 0.665 V, 110 C                           -0.99
tt, mismatch seeds 1, 2, 3                   -0.05, -0.53, 0.86
===========================================  =============
