divider
=======

1. Design
---------

The divider is a chain of four TSPC 2/3 cells (div23) and one glue cell
(div_ext), joined in spice/divider.sp. For N = 16 to 31 the four cells divide
by N with p3..p0 = N - 16. For N = 13 to 15 the range extension (ext) holds
modin of cell 2 high, so that cells 0 to 2 divide by N with p2..p0 = N - 8 and
cell 3 runs free. The chain's own output is a pulse one DCO period wide. An
output flop in div_ext sets ``out`` one DCO period after mod1 AND c1 and
clears it one DCO period after a half-cycle marker (half AND c1). The marker
is NOT c2 AND NOT mod2 with ext and NOT c2 AND c4 without it, sampled on the
falling edge of c1. ``out`` is then low for 6 DCO periods at N = 13 to 15 and
for 10 at N = 16 to 26, in every period. The retimer samples ``out`` on the
DCO clock and drives div and divb to the detector and the monitor.

A restart from the logic is synchronised on the rising DCO edge. The first
rising edge of the retimed clock follows the (N+1)th DCO edge after the
release.

The pins of the divider are listed below.

=============  ======  ================================================
Pin            Dir     Description
=============  ======  ================================================
vdda           supply  0.7 V
vss            supply  ground
ck             in      DCO clock
p3..p0         in      modulus (N >= 16: N - 16; N <= 15: N - 8, p3 unused)
ext            in      range extension, high for N = 13 to 15
restart        in      holds the chain and the output flop in reset
out            out     widened feedback clock into the retimer
=============  ======  ================================================

2. Results
----------

The figures below come from the schematic (transistors with estimated wire
loads) with benches/divider.py. The top-band run drives the divider and
retimer at the frequency of the transistor DCO at band 31, fine 255, measured
in the same bench, at N = 13 and then N = 26, each for three output periods
after its restart. The sweep drives them at 6.5 GHz through N = 13 to 26 with
a restart before each modulus and judges each of the first three output
periods after every restart (42 periods). duty_error_pct is the largest
distance from 50% over those periods. The table below comes from runs that
judged four periods (56) before the sweep was shortened to save CPU; the
sign-off figures are in the datasheet.

===================================  ==============  ==============  ==============
Figure                               tt              ss_hot          ff_cold
===================================  ==============  ==============  ==============
top_ghz                              10.33           7.084           14.63
count_errors                         0               0               0
duty_error_pct (N = 16)              12.13           12.02           12.23
duty at N = 13, 14, 15 (%)           54.3, 57.6,     54.4, 57.7,     54.2, 57.5,
                                     60.4            60.5            60.3
duty at N = 16 and 26 (%)            37.9, 61.8      38.0, 61.8      37.8, 61.7
duty spread of one modulus (%)       0.0012          0.0003          0.0012
restart_delay_ps (N = 26)            193.3           284.9           135.9
retimer_margin_pct                   40.25           40.64           39.15
retimer_skew_ps                      0.071           0.173           0.094
power_mw (N = 26, 6.5 GHz)           0.0448          0.0421          0.0509
cpu_s                                652             433             470
===================================  ==============  ==============  ==============

Every judged period lies within 37.7 to 61.9%, and the four periods of one
modulus agree within 0.002%. The restart delay is taken from the release to
the first retimed edge, less N DCO periods. It moves with the edge shape of
the bench clock, not with the first count. A first count one period off would
show as a step of a whole DCO period between moduli, and the 14 moduli agree
within 0.06 ps. The power is that of divider and retimer at N = 26, averaged
from two DCO periods after the release to the first output edge. The chain
counts in that window but out and the retimer outputs do not switch.

The cost is almost all in the sweep (350 to 540 CPU seconds for four periods,
1421 DCO periods at 25 points a cycle). The sweep now checks two periods after
each restart, because the range extension alternates two high times, which
took 497 CPU seconds for the whole bench at tt against 595 with three. At 18
points a cycle the sweep stopped with a time step
too small at ff_cold, about three clock periods after a restart release, so it
stays at 25.

3. Runs outside CI
------------------

The same bench was run once at ff, 0.735 V, 0 C with passives at 1.15 (the
crossing ff_cold_rc_high) with the DCO of ring inverters of 176 fins, whose
top band runs at 15.27 GHz there. The divider miscounted three times in the
top-band run, so divider_at_top_band is missed at that crossing (design
notes, section 4). The duty error was 12.21% (N = 16) and the retimer margin
39.1%. With the earlier DCO (top band 14.59 GHz) it gave no count error.
