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

====================================  ======  ===========================================
Port                                  Dir     Description
====================================  ======  ===========================================
vdda, vss                             supply  0.7 V analog supply, measured for power
ref                                   in      250 MHz reference, through 50 ohm
clk_out                               out     fabric clock into 60 fF
band[4:0], fine[7:0]                  in      DCO codes; higher is faster
div_p[3:0], div_ext                   in      divider modulus (N >= 16: p = N - 16;
                                              N <= 15: ext = 1, p = N - 8)
div_restart                           in      holds the divider; released on a ref edge
out_en                                in      output gate enable, asynchronous to the DCO
late                                  out     1 when the feedback edge lags the reference
div_clk                               out     retimed feedback clock
mon_arm, mon_cal                      in      monitor arm and calibration select
mon_trim_a[5:0], mon_trim_b[5:0]      in      ring trims (reset 35 and 32)
mon_done, mon_code[6:0]               out     end of conversion and lap count
====================================  ======  ===========================================

The registers of the logic are described in the register map (bbpll_ctrl
registers and logic ports).

4. Performance
==============

The figures below come from one run of the project's sign-off command by the
CI script on a clean clone of commit b5fe771 (2026-12-20). Every figure is a
transistor-level simulation of the schematic netlists with estimated wire
loads (schematic), a behavioural loop simulation (model) or RTL simulation.
No layout was drawn or extracted.

The figures of the locked rows are listed below.

=====================================  ========  =======  =======  =======  =========================
Row (figure)                           Limit     tt       ss_hot   ff_cold  Source
=====================================  ========  =======  =======  =======  =========================
dco_fmin (GHz)                         <= 3.25   2.248    1.569    3.069    schematic, dco bench
dco_fmax (GHz)                         >= 6.5    10.33    7.081    14.62    schematic, dco bench
dco_band_overlap (%)                   >= 20     42.3     41.0     47.2     schematic, dco bench
divider_at_top_band (errors)           0         0        0        0        schematic, divider bench
divider_duty (distance from 50%, %)    <= 15     12.1     12.0     12.2     schematic, divider bench
output_glitches                        0         0        0        0        schematic, outbuf bench
output_swing (% of vdd)                >= 90     100      99.2     100      schematic, outbuf bench
tdc_lsb (ps)                           <= 3      1.818    2.500    1.481    schematic, tdc bench
lock_typical, lock_every_corner        1         1        1        1        model, then schematic
static_phase_error (ps)                <= 10     3.64     1.91     6.89     schematic, loop bench
analog_power (mW)                      <= 13     0.466    0.430    0.510    schematic, loop bench
logic_bench, logic_reset               0         0, 0                       RTL, logic bench
=====================================  ========  =======  =======  =======  =========================

Analog power is judged at tt only. The other rows of the specification
(monitor_inl, model_agreement, cold_start_n13, cold_start_n26,
acquisition_bandwidth, output_gated_until_lock, gear_shift_glitches, jitter,
flow_drc, flow_setup and flow_hold) have no bench yet and stand open.

The stretch rows with doubled wire loads gave the figures below, in the same
run.

=====================================  ========  =======  =======  =======
Row (figure)                           Limit     tt       ss_hot   ff_cold
=====================================  ========  =======  =======  =======
dco_fmin_wire2 (GHz)                   <= 3.25   2.235    1.560    3.056
dco_fmax_wire2 (GHz)                   >= 6.5    10.22    6.994    14.50
dco_band_overlap_wire2 (%)             >= 20     42.6     41.4     47.3
bbpd_offset_wire2 (ps)                 <= 10     0.13     none     0.32
tdc_lsb_wire2 (ps)                     <= 3      1.818    2.222    1.481
=====================================  ========  =======  =======  =======

At ss_hot with doubled wire loads the detector bench stopped, because late
was not at a rail between 8.2 and 12.0 ns (it sat between 0.52 and 0.67 V).
That case has no figure and is an open weakness of the detector.

4.1 Loop bench
--------------

The loop bench fits the behavioural DCO (band and fine code nearest 6.5 GHz,
local fine gain, band ratio) and the divider (delay and duty at N = 26) from
transistor runs at the corner. The settling run then starts from the preset
codes in the tracking gear with a phase error of 250 ps at the detector
inputs, with the behavioural DCO and divider, the transistor detector and the
logic through d_cosim. The logic raises loss of lock, pulls the error in with
the acquisition gear and declares lock again. A short transistor probe run
then sets the divider release and the reference phase, and the whole
transistor deck (711 devices, every analog block, the logic through d_cosim,
the reference through 50 ohm with 20 ps edges, 60 fF on the output) runs 16
reference cycles started in lock at the settling run's codes. The monitor is
armed once in that run.

The loop figures at each corner are listed below.

=========================================  ===========  ===========  ===========
Figure                                     tt           ss_hot       ff_cold
=========================================  ===========  ===========  ===========
band, fine code at 6.5 GHz (fit)           16, 143      31, 129      8, 159
settling run: start error (ps)             250.9        249.8        250.4
settling run: settled at cycle             122          131          124
settling run: lock flag from cycle         124          124          124
settling run: final mean error (ps)        -2.44        -1.93        -2.54
transistor run: DCO edges per cycle        26 (all 16)  26 (all 16)  26 (all 16)
transistor run: sign errors                0            0            0
transistor run: mean error (ps)            +3.64        +1.91        -6.89
transistor run: power, monitor idle (mW)   0.466        0.430        0.510
monitor code, error at that edge (ps)      70, +3.55    78, +8.49    49, -13.70
CPU time of the bench (s)                  1304         1202         1345
=========================================  ===========  ===========  ===========

The monitor codes follow the measured error. With the tdc bench's LSB and
offset, the START-to-STOP interval of 129 ps at zero error at tt and the
arbiter's lag of 3 to 4 LSB, a code of 70 at +3.6 ps is expected at tt. The
offset calibration, which would remove the constant part, was not run in the
loop.

The lock transient at tt is plotted in lock_transient_tt.png beside this
document.

.. image:: lock_transient_tt.png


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

The runs behind this datasheet are listed below.

- The sign-off run named in section 4, on a clean clone: the dco, divider,
  outbuf, bbpd (wire loads doubled only), tdc and loop benches at tt, ss_hot
  and ff_cold, the logic bench once, and the faults pi_sign_slip (logic
  bench) and tdc_arbiter_swap (tdc bench), which both turned their rows from
  passing to failing.
- The benches of the dco, bbpd and outbuf were also run once each outside CI
  at the crossings of the corner ranges (slow and cold; fast and hot at low
  supply; passives against transistors), and the tdc bench at the first two.
  The figures are in the block chapters. The divider and the loop were not
  run at the crossings.

The following was not run: any layout, extraction, DRC or LVS; the monitor
bench over mismatch seeds (monitor_inl) and the offset calibration in the
loop; the model bench (cold starts, acquisition bandwidth, output gating,
gear shifts); the noise bench and any phase-noise or jitter estimate; the
comparison of model and transistors on a phase step (model_agreement); the
OpenROAD flow of the logic; the faults for the fine-bank weights and the flow
script; N = 13 in the loop bench.

