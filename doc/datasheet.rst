.. ------------------------------------------------------------------------------
.. datasheet.rst    bbpll fabric clock synthesiser datasheet
.. ------------------------------------------------------------------------------

=================================================
bbpll fabric clock synthesiser, datasheet
=================================================

1. Description
==============

bbpll is an integer-N bang-bang digital PLL on ASAP7 FinFETs at 0.7 V. It
multiplies a 250 MHz reference by N = 13 to 26 to give 3.25 to 6.5 GHz and
drives the fabric clock tree of a network-switch chip (60 fF). A three-stage
ring DCO is tuned by a 5-bit band code and an 8-bit fine code. A StrongARM
detector clocked by the reference decides each cycle whether the retimed
feedback edge is early or late, and a PI filter in the logic turns that sign
into the fine code. The logic runs at 250 MHz and holds the start-up
sequencer (band search, fine search), the PI filter with an acquisition and a
tracking gear, lock and loss-of-lock detection, the monitor controller and
the register block.

A monitor measures the phase error between reference and feedback one edge at
a time. It follows the relative-jitter scheme of on-chip jitter test
(Embedded Test Circuits and Methodologies for Mixed-Signal ICs, section 5.4.2):
one flop samples a reference edge, a second samples the next feedback edge
after a fixed delay, and a vernier TDC of two triggered rings converts the
interval into a lap count (section 5.2.4 of the same thesis). The constant
offset is measured by feeding both flops from one reference edge and is
subtracted by the logic, which keeps minimum, maximum, sum and sum of squares.

The design is pre-layout. Every figure below comes from the schematic
(transistors), from the behavioural loop model or from RTL simulation, as
stated with it. Nothing was extracted from a layout.

2. Blocks
=========

The leaf cells are xschem schematics, and the levels above them are SPICE.
The blocks are listed below.

==============  =========  ====================================================
Block           Devices    Function
==============  =========  ====================================================
dco             97         three-stage starved ring, band and fine banks
div23           53         TSPC 2/3 cell of the divider chain
div_ext         68         restart synchroniser, range extension, output flop
divider         280        four div23 and div_ext, N = 8 to 31 (SPICE)
retimer         29         DCO-clocked flop, complementary div and divb
bbpd            26         StrongARM detector with NAND SR latch
outbuf          54         synchroniser, latch clock gate, taper into 60 fF
mon_front       56         START and STOP flops, delay D, calibration mux
tdc_ring        20         triggered ring with a 6-bit trim load
tdc_arbiter     23         end-of-conversion flop
lap_counter     100        7-bit TSPC ripple counter
tdc_nor         4          lap clock gate
monitor_inv     2          TDC reset from arm
monitor         221        front end, two rings, arbiter, counter (SPICE)
bbpll_analog    711        every analog block (SPICE)
==============  =========  ====================================================

3. Ports
========

The analog top has the ports below. Its logic inputs come from the logic
through bridges with 20 ps edges.

====================================  =====  ===========================================
Port                                  Dir    Description
====================================  =====  ===========================================
vdda, vss                             supply 0.7 V analog supply, measured for power
ref                                   in     250 MHz reference, through 50 ohm
clk_out                               out    fabric clock into 60 fF
band[4:0], fine[7:0]                  in     DCO codes; higher is faster
div_p[3:0], div_ext                   in     divider modulus (N >= 16: p = N - 16;
                                             N <= 15: ext = 1, p = N - 8)
div_restart                           in     holds the divider; released on a ref edge
out_en                                in     output gate enable, asynchronous to the DCO
late                                  out    1 when the feedback edge lags the reference
div_clk                               out    retimed feedback clock
mon_arm, mon_cal                      in     monitor arm and calibration select
mon_trim_a[5:0], mon_trim_b[5:0]      in     ring trims (reset 35 and 32)
mon_done, mon_code[6:0]               out    end of conversion and lap count
====================================  =====  ===========================================

The registers of the logic are described in the register map (bbpll_ctrl
registers and logic ports).

4. Performance
==============

RESULTS_SECTION

5. Operation
============

After reset the logic is idle with the output gated. CTRL.start runs the band
search (five binary steps, each counting feedback edges against the window
length), the fine search (eight steps with divider restarts, the first three
waiting 4 cycles), the acquisition gear (updates every fourth cycle on the
mean of four decisions) and, once the lock rule holds, the tracking gear with
the output enabled through the glitch-free gate. The lock rule is a balanced
sign count: over 64 cycles the sum of signs is within +-16, the longest run is
at most 16, the fine code is clear of the outer eighths and the feedback count
is right. A PRESET write with the tracking bit followed by CTRL.start starts
the loop in lock from given codes, which the transistor loop run uses.

While locked, a fine code in an outer eighth steps the band toward the middle
and moves the fine code by the band step learned during start-up. A run of
more than 32 equal signs sets loss_of_lock and returns the loop to the
acquisition gear with the output running. Every accepted DIVN write gates the
output and restarts the search.

6. Noise
========

Phase noise and jitter have not been estimated yet. ngspice has no periodic
noise analysis and its devices are silent in transient, so the jitter row will
be an estimate from simulated sensitivities and device noise. The ASAP7 model
cards hold no noise parameters, so such an estimate will use the BSIM-CMG
default flicker and thermal noise parameters. No figure of a noiseless run is
given as random jitter.

7. What was run and what was not
================================

RUN_SECTION
