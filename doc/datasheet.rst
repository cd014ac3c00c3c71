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
ring DCO is tuned by a 5-bit band code, an 8-bit fine code and a 4-bit
tracking code whose step is a quarter of the fine step (about 0.018% of f). A
StrongARM detector clocked by the reference decides each cycle whether the
retimed feedback edge is early or late, and a PI filter in the logic turns
that sign into the fine code (acquisition) or the tracking code (tracking).
The logic runs at 250 MHz and holds the start-up sequencer (band search, fine
search), the PI filter with an acquisition gear and a coarse and a fine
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
dco             109        three-stage starved ring, band, fine and tracking banks
div23           53         TSPC 2/3 cell of the divider chain
div_ext         68         restart synchroniser, range extension, output flop
divider         280        four div23 and div_ext, N = 8 to 31 (SPICE)
retimer         29         DCO-clocked flop, complementary div and divb
bbpd            26         StrongARM detector with NAND SR latch
outbuf          54         synchroniser, latch clock gate, taper into 60 fF
mon_front       56         START and STOP flops, delay D, calibration mux
tdc_ring        20         triggered ring with a 6-bit trim load
tdc_arbiter     31         end-of-conversion flop on a pulse of ring B
lap_counter     130        7-bit static ripple counter with keepers
tdc_nor         4          lap clock gate
monitor_inv     2          TDC reset from arm
monitor         263        front end, two rings, arbiter, counter (SPICE)
bbpll_analog    761        every analog block (SPICE)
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
band[4:0], fine[7:0], track[3:0]      in      DCO codes; higher is faster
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
CI script on a clean clone of commit f548c23 (2026-12-21, CI wall time 2506
s and 220 CPU minutes, with an OpenROAD run of the logic on the same machine
for most of it; the run ended SIGNOFF OPEN). Every figure is a transistor-level simulation of the
schematic netlists with estimated wire loads (schematic), a behavioural loop
simulation fitted to transistor runs at the same corner (model), an estimate
from simulated sensitivities and device noise, or RTL simulation. No layout
was drawn or extracted.

The figures of the locked rows are listed below.

=====================================  ========  =======  =======  =======  =========================
Row (figure)                           Limit     tt       ss_hot   ff_cold  Source
=====================================  ========  =======  =======  =======  =========================
dco_fmin (GHz)                         <= 3.25   2.081    1.466    2.789    schematic, dco bench
dco_fmax (GHz)                         >= 6.5    10.816   7.427    15.288   schematic, dco bench
dco_band_overlap (%)                   >= 20     35.4     34.3     40.1     schematic, dco bench
divider_at_top_band (errors)           0         0        0        0        schematic, divider bench
divider_duty (distance from 50%, %)    <= 15     12.13    12.02    12.23    schematic, divider bench
output_glitches                        0         0        0        0        schematic, outbuf bench
output_swing (% of vdd)                >= 90     100.0    99.1     100.0    schematic, outbuf bench
tdc_lsb (ps)                           <= 3      1.74     2.50     1.48     schematic, tdc bench
monitor_inl (LSB)                      <= 1.5    0.62     0.55     0.72     schematic, monitor bench
lock_typical, lock_every_corner        1         1        1        1        model, then schematic
static_phase_error (ps)                <= 10     2.29     1.88     0.07     schematic, loop bench
analog_power (mW)                      <= 13     0.801    0.689    0.939    schematic, loop bench
model_agreement (%)                    <= 20     4.10     6.88     1.06     schematic and model
cold_start_n13 (us)                    <= 3      2.10     2.36     2.42     model, model bench
cold_start_n26 (us)                    <= 3      2.04     2.04     2.04     model, model bench
acquisition_bandwidth (MHz)            <= 25     17.2     17.3     16.7     model, model bench
output_gated_until_lock (edges)        0         0        0        0        model, model bench
gear_shift_glitches                    0         0        0        0        model, model bench
jitter (ps rms)                        <= 5      1.91     1.91     2.01     estimate, noise bench
logic_bench, logic_reset               0         0, 0     --       --       RTL, logic bench
=====================================  ========  =======  =======  =======  =========================

Analog power is judged at tt only. The three rows of the logic's OpenROAD
flow have no bench yet and stand open in signoff/pending, so the sign-off run
ends SIGNOFF OPEN.

The stretch rows with doubled wire loads and the stretch goal of the jitter
gave the figures below, in the same run.

=====================================  ========  =======  =======  =======
Row (figure)                           Limit     tt       ss_hot   ff_cold
=====================================  ========  =======  =======  =======
dco_fmin_wire2 (GHz)                   <= 3.25   2.079    1.463    2.786
dco_fmax_wire2 (GHz)                   >= 6.5    10.785   7.401    15.252
dco_band_overlap_wire2 (%)             >= 20     35.6     34.4     40.2
bbpd_offset_wire2 (ps)                 <= 10     0.22     1.63     0.49
tdc_lsb_wire2 (ps)                     <= 3      1.82     2.50     1.48
jitter_stretch (ps rms)                <= 4      1.91     1.91     2.01
=====================================  ========  =======  =======  =======

4.1 Doubled wire loads
----------------------

No analog layout exists on ASAP7, so the estimated wire load of every local
net (0.15 fF) is doubled in place of extraction. The table below sets the
figures with wire = 1 and wire = 2 side by side. They come from the sign-off
run above, except (a) the detector offset with wire = 1, from one run of the
detector bench by hand at each corner (the sign-off configuration runs the
detector bench with doubled wire loads only), and (b) the loop's static error
with wire = 2, from ``make loop-wire2`` (the loop bench by hand at tt with
every wire load doubled) on commit f0312d0. It locked, but the 10 ps
reference step was not yet pulled in at the end of the 11-cycle transistor
run (-3.9 ps in the last cycle), which sets most of the figure. On the cell
with ring inverters of 160 fins the same run gave 3.73 ps.

==============================  ========  =======  =========  =========  ==========  ==========
Figure                          tt, 1     tt, 2    ss_hot, 1  ss_hot, 2  ff_cold, 1  ff_cold, 2
==============================  ========  =======  =========  =========  ==========  ==========
DCO fmin (GHz)                  2.081     2.079    1.466      1.463      2.789       2.786
DCO fmax (GHz)                  10.816    10.785   7.427      7.401      15.288      15.252
DCO smallest band overlap (%)   35.4      35.6     34.3       34.4       40.1        40.2
DCO tracking step, largest (%)  0.0174    0.0173   0.0173     0.0175     0.0185      0.0190
TDC LSB (ps)                    1.74      1.82     2.50       2.50       1.48        1.48
detector offset (ps)            0.19 (a)  0.22     0.54 (a)   1.63       0.35 (a)    0.49
loop static error (ps)          2.29      9.22 (b)  --         --         --          --
==============================  ========  =======  =========  =========  ==========  ==========

Doubled wire loads move the DCO's range by 0.2 to 0.4%, its tracking step by
less than 4% and the TDC's LSB by at most 0.08 ps. The top band keeps 14% (7.40 GHz)
above 6.5 GHz at ss_hot and the bottom band 14% (2.79 GHz) below 3.25 GHz at
ff_cold with doubled wire loads. The detector's balance point moves by at
most 1.1 ps. The loop's static error at tt rises from 2.3 to 9.2 ps, near
its limit of 10 ps, because the transistor run with doubled wire loads
started further from its lock code and had not pulled in its step by the
last cycle.

4.2 Monitor under mismatch
--------------------------

The monitor bench draws a threshold offset of 10 mV sigma for every FinFET of
the monitor, trims each seed with the logic's own trim search in Icarus on
the seed's measured ring periods, and takes the INL over +-60 ps after offset
calibration against the seed's own LSB. The sign-off run uses seeds 1 to 3 at
every corner (row monitor_inl above). ``make monitor-seeds`` ran seeds 1 to 30
at tt and ss_hot outside CI (monitor_seeds.rst beside this document): every
seed calibrated, the worst INL was 1.59 LSB at tt (seed 4, over the limit of
1.5) and 1.39 LSB at ss_hot, and the trimmed LSB was 1.66 to 2.39 ps at tt and
2.75 to 3.62 ps at ss_hot. The trimmed LSB at ss_hot stays above the 2.5 ps
that the review of the first loop asked for (design review V2). The static
lap counter held its code through the bench's 51 ns window at ff_cold and at
ff, 0.735 V, 110 C (4.25 times the logic's 12 ns read time).

4.3 Loop bench
--------------

The loop bench fits the behavioural DCO (band and fine code nearest 6.5 GHz,
local fine gain, band ratio) from transistor point runs and the detector's
balance point from a bisection on the transistor detector. A short probe of
the whole transistor deck measures the DCO's frequency in the deck, which
sets the preset code and the reference phase. The whole transistor deck (761
devices, every analog block, the logic through d_cosim, the reference through
50 ohm with 20 ps edges, 60 fF on the output) then runs 11 reference cycles
started in lock in the coarse tracking gear, and every reference edge from the
second cycle on is moved 10 ps late. The divider's delay and duty are fitted from that run. The
settling run starts 250 ps off with the behavioural DCO and divider, the
transistor detector and the logic, and must settle. It runs on a second core
beside the transistor run, with the divider fitted from the probe. The loop model runs
beside the transistor run from the same codes, start error and step, with its
fine bits and tracking weight fitted to the frequencies that the deck ran at
the codes it held,
and the two step responses give the model agreement figure. loop.locked is 1
only when both runs pass the lock rule (the error over the final eight cycles
bounded and not growing, the code moving, every code step moving the feedback
period the right way) with no count or sign error. The bench is described in
the loop bench chapter (doc/blocks/loop.rst).

The loop figures at each corner are listed below.

=========================================  ===========  ===========  ===========
Figure                                     tt           ss_hot       ff_cold
=========================================  ===========  ===========  ===========
locked (loop.locked)                       1            1            1
lock rule, transistor run                  1            1            1
lock rule, settling run                    1            1            1
settling run start error (ps)              250.1        249.2        249.2
settling run settled at cycle              95           99           89
count and sign errors                      0, 0         0, 0         0, 0
static_error_ps                            2.29         1.88         0.07
power_mw                                   0.801        0.689        0.939
step_mismatch_pct                          4.10         6.88         1.06
monitor code in the transistor run         69           none         58
devices                                    761          761          761
simulated time (ns)                        1253         1350         1256
CPU (s)                                    1524         1485         1671
=========================================  ===========  ===========  ===========

At ss_hot the monitor's conversion ends after the transistor run, so no code
is read there. The lock transient at tt is plotted below from the loop
bench's record of the same sign-off run (``bbpll.plots.lock_transient`` on its
loop.json). It shows the settling run (model) and then the transistor run
(schematic) with the model run beside it.

.. image:: lock_transient_tt.png

4.4 Model bench
---------------

The model bench fits the loop model at each corner from transistor runs made
in the same bench: the table DCO over all 32 bands at both fine ends and the
fine shape at three bands, the divider's delay and duty at N = 13 and 26, and
the detector's balance point. It then runs the model with the logic through
d_cosim at 50 steps a DCO cycle: four cold starts (reset to the lock flag,
band search included) at each of N = 13 and 26 from start phases a quarter
DCO period apart, the acquisition gear's jitter transfer under a 2 ps
sinusoidal reference phase modulation with seeded reference jitter, and two
monitor calibrations on a behavioural monitor fitted from transistor runs of
the monitor. The model is described in the loop model chapter
(doc/blocks/model.rst).

The model bench's figures at each corner are listed below.

=========================================  ===========  ===========  ===========
Figure                                     tt           ss_hot       ff_cold
=========================================  ===========  ===========  ===========
lock_time_n13_us                           2.102        2.358        2.422
lock_time_n26_us                           2.038        2.038        2.038
edges_before_lock                          0            0            0
gear_shift_glitches                        0            0            0
acq_bandwidth_mhz                          17.22        17.32        16.67
calibration, good monitor: offset code     73           60           63
calibration, good monitor: LSB (ps)        1.77         3.26         1.48
calibration, bad monitor: cal_fail         1            1            1
checks_failed                              0            0            0
simulated time (ns)                        18241        19209        18773
CPU (s)                                    1008         1034         998
=========================================  ===========  ===========  ===========

The cold starts at every N from 13 to 26 run outside CI (``make
cold-starts``) and are recorded in cold_starts.rst beside this document. That
sweep (168 starts, all locked) was made on the logic before the tracking bank
and was not run again on the present logic, whose cold starts at N = 13 and
26 are the model bench's above.

5. Operation
============

After reset the logic is idle with the output gated. CTRL.start runs the band
search (five binary steps, each counting feedback edges against the window
length, with a final count check that steps the band by one), the fine search
(eight steps with divider restarts, the later ones run above the tested code
by the restart latency in codes) and the acquisition gear, whose edge count
is checked at every window end. Once the lock rule holds, the proportional
term is carried into the integrator, the tracking gear takes over and the
output is enabled through the glitch-free gate. The tracking gear moves the
tracking code and carries into the fine code when the tracking code passes an
end. For its first 255 cycles (the coarse tracking gear) it steps four
tracking codes at a time, one fine LSB, and then one. The lock rule is a
balanced sign count: over 64 cycles the sum of signs is within +-16, the
longest run is at most 16, the fine code is clear of the outer eighths and
the feedback count is right. A PRESET write followed by CTRL.start starts the
loop in lock from given codes, which the transistor loop run uses.

While locked, a fine code in an outer eighth steps the band toward the middle
and moves the fine code by the band step learned during start-up. A run of
more than 64 equal signs in the fine tracking gear sets loss_of_lock and
returns the loop to the acquisition gear with the output running. In the acquisition gear a count
off by more than one, or a fine code held at an end, restarts the band search
with the output gated, and the third restart sets band_fail. Every accepted
DIVN write gates the output and restarts the search, and a DIVN write outside
13 to 26 is refused with err. The registers are described in the register
map (doc/registers.rst).

6. Noise
========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter is an estimate from simulated sensitivities and
device noise, made by the noise bench at each corner. The DCO's impulse
sensitivity comes from small charge kicks in one transient at the 6.5 GHz
code, and its device noise from .noise at the cycle's bias points, with the
BSIM-CMG default noise parameters because the ASAP7 model cards hold none.
The detector's noise and linearised gain, and the fine tracking gear's limit
cycle from the loop model at the largest tracking step near the lock code,
complete the budget (bbpll/noise.py), integrated from 100 kHz to 125 MHz at
6.5 GHz.

The jitter by source, from the sign-off run of section 4, is listed below.

=========================================  ===========  ===========  ===========
Figure (ps rms)                            tt           ss_hot       ff_cold
=========================================  ===========  ===========  ===========
lock code tracking step, largest (% of f)  0.0218       0.0193       0.0238
free-running L(1 MHz) (dBc/Hz)             -83.6        -81.9        -84.0
DCO thermal                                1.02         1.27         0.96
DCO flicker                                0.06         0.06         0.06
detector                                   0.010        0.021        0.018
tracking-step limit cycle                  1.61         1.43         1.76
total (noise.jitter_ps)                    1.91         1.91         2.01
CPU (s)                                    219          215          228
=========================================  ===========  ===========  ===========

The jitter row (5 ps) and its stretch goal (4 ps) are met at every corner.
The tracking bank's limit cycle and the DCO's thermal noise are the two
parts of about equal size, and flicker and detector noise are small. On the
first cell, with the tracking gear on the fine code, the same bench gave 6.31,
5.90 and 7.41 ps. The plot below shows the phase noise by source at ff_cold,
the corner of the largest jitter, from the noise bench of the sign-off run
of f0312d0, whose noise figures equal those above (``python3
benches/noise_plot.py --corner ff_cold --summary`` on its noise_summary.json).

.. image:: phase_noise_ff_cold.png

7. What was run and what was not
================================

The runs behind this datasheet are listed below.

- The sign-off run named in section 4, on a clean clone: the dco, divider,
  outbuf, tdc, monitor, loop, model and noise benches at tt, ss_hot and
  ff_cold, the dco, bbpd and tdc benches with doubled wire loads, the logic
  bench once, and the faults pi_sign_slip (logic_bench, 32 failures),
  tdc_arbiter_swap (tdc_lsb, 40 ps) and dco_track_weight (jitter, 5.68 ps at
  ff_cold), each of which turned its row from passing to failing.
- ``make loop-wire2`` (the loop bench at tt with doubled wire loads) and the
  detector bench with wire = 1 at each corner, by hand (section 4.1).
- ``make monitor-seeds`` (30 mismatch seeds at tt and ss_hot), recorded in
  monitor_seeds.rst.
- The benches of the DCO, the monitor, the TDC and the detector at the
  crossings of the corner ranges, recorded in crossings.rst, on the cells of
  this revision except the DCO's ring inverters, which went from 160 to 176
  fins after the DCO crossings were run.
- The noise bench by hand on the cell with ring inverters of 160 fins, with
  the faults dco_track_weight and dco_fine_weight applied at tt.

The following was not run: any layout, extraction, DRC or LVS; the OpenROAD
flow of the logic and its fault; periodic noise analysis; N = 13 in the loop
bench; the fine tracking gear on transistors (the transistor run lasts 11
cycles of the coarse tracking gear); the cold starts over every N on the
present logic; the crossings of the divider and output buffer with the new
DCO; mismatch in any block but the monitor. The fault dco_fine_weight is not
caught by any row and stands in signoff/pending as a listed miss.
