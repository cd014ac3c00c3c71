Divider and retimer
===================

Output flop stuck high at the top band
--------------------------------------

The first output flop stored ``out`` and cleared it when a three-input decode
(half, c2, NOT c1) went low. At 10 GHz (tt) the decode settled about 60 ps after
the ck edge, and the clocked pull-up of the TSPC input stage had only the rest
of the low phase to raise its node. The flop never cleared, so ``out`` stayed
high and the retimed clock lost every edge after the first. The flop now stores
``outb``, so the fall event acts through the unclocked pull-down of the input
stage. Both set and fall are decoded one ck period early from signals that are
steady while c1 is high (mod1 AND c1, half AND c1), which keeps the high time.

Restart released on the wrong clock phase
-----------------------------------------

A synchroniser on the falling edge of ck released ``rst`` about 48 ps later at
10 GHz, on top of the next rising edge, and the output flop saw the release and
the edge at once. The synchroniser now runs on the rising edge, so ``rst``
settles half a period before the next edge. Cell 0 is held by its flop inputs
while ck runs, and cells 1 to 3 by pull devices on their z nodes while their
clocks are stopped.

Inverted half-cycle marker
--------------------------

The half flop's pull-down network was written as NOT D, so the marker ran in
antiphase and the output fell three periods after it rose. An inverter was
added after the flop.

Backstop on mod1 cut the output pulse
-------------------------------------

A backstop that cleared the output on mod1 fired in the period after the rise,
because mod1 stays high across the start of the divider cycle. It was removed.
A search over the cell states found no signal that is low through the whole
high time and high before the next rise for every N from 8 to 31.

Bench deck did not start
------------------------

The operating point of the deck failed (TSPC loops without a clock edge), and
the bench clock inverters, written without junction areas, gave a time step
too small on their internal node. The bench starts with ``uic`` under restart,
and its own devices carry junction areas and a wire load on every node.

Retimer crossing skew over 1.5 ps at ss_hot
-------------------------------------------

With both splitter inverters at nfin=2 the qb fall led the q rise by 1.8 ps at
ss_hot (6.9 GHz, detector and monitor input replicas as load), against the
1.5 ps of design review R7. The pass-gate path was the faster one. The first
inverter of the true path was raised to nfin=3, which left 0.2 ps at ss_hot,
0.1 ps at tt and under 0.1 ps at ff_cold in a retimer-only run.

Coarse sweep step stopped the bench at ff_cold
----------------------------------------------

To save CPU the duty sweep was tried at 18 points a cycle. At ff_cold the run
stopped at 75 ns with a time step too small on the bench clock driver. The
sweep runs at 25 points a cycle, which completed at all three corners.
