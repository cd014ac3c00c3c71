outbuf
======

1. Design
---------

The output buffer retimes out_en (en) with two static flops on the falling edge of ck, holds it in a latch that is open while ck is low, and gates ck with a NAND followed by three lvt inverters (nfin 6, 20 and 64) into the 60 fF fabric load. Because the enable can only change while ck is low, every output pulse is whole. The output is held low while en is low, two to three ck periods after en falls.

The pins of the cell are listed below.

=====  ======  ==================================================
Pin    Dir     Description
=====  ======  ==================================================
vdda   supply  0.7 V
vss    supply  ground
ck     in      DCO clock
en     in      output enable, asynchronous to ck
out    out     gated clock into 60 fF
=====  ======  ==================================================

2. Results
----------

The figures below come from the schematic (transistors) with benches/outbuf.py at 6.5 GHz into 60 fF. en is toggled 64 times, rises and falls each at 32 phases of the ck period, four periods apart.

===============  ========  =========  =========
Figure           tt        ss_hot     ff_cold
===============  ========  =========  =========
glitches         0         0          0
swing_pct        100       99.2       100
power_mw         0.275     0.267      0.282
cpu_s            24.7      22.9       29.8
===============  ========  =========  =========

The swing is taken between the rails, so overshoot is not counted. The same bench found 19 glitches with en wired straight to the NAND, so it can see a broken gate. The flops have no reset and start in an unknown state, so the first two ck periods after power-up must run with en low.

3. Runs outside CI
------------------

The same bench was run once at ss, 0.665 V, 0 C and at ff, 0.665 V, 110 C. Both gave no glitch and full swing, at 0.267 mW and 0.231 mW.
