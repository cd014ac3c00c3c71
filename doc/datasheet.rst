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
CI script on a clean clone of commit 253364a (2026-12-21, CI wall time
2040 s, 210 CPU minutes on 8 cores). Every figure is a transistor-level
simulation of the schematic netlists with estimated wire loads (schematic), a
behavioural loop simulation fitted to transistor runs at the same corner
(model), or RTL simulation. No layout was drawn or extracted.

The figures of the locked rows are listed below.

=====================================  ========  =======  =======  =======  =========================
Row (figure)                           Limit     tt       ss_hot   ff_cold  Source
=====================================  ========  =======  =======  =======  =========================
dco_fmin (GHz)                         <= 3.25   2.248    1.569    3.069    schematic, dco bench
dco_fmax (GHz)                         >= 6.5    10.328   7.081    14.623   schematic, dco bench
dco_band_overlap (%)                   >= 20     42.3     41.0     47.2     schematic, dco bench
divider_at_top_band (errors)           0         0        0        0        schematic, divider bench
divider_duty (distance from 50%, %)    <= 15     12.13    12.02    12.23    schematic, divider bench
output_glitches                        0         0        0        0        schematic, outbuf bench
output_swing (% of vdd)                >= 90     100.0    99.1     100.0    schematic, outbuf bench
tdc_lsb (ps)                           <= 3      1.82     2.50     1.48     schematic, tdc bench
lock_typical, lock_every_corner        1         1        1        1        model, then schematic
static_phase_error (ps)                <= 10     1.75     0.96     2.24     schematic, loop bench
analog_power (mW)                      <= 13     0.448    0.404    0.488    schematic, loop bench
model_agreement (%)                    <= 20     3.20     2.77     3.58     schematic and model
cold_start_n13 (us)                    <= 3      2.23     2.23     2.23     model, model bench
cold_start_n26 (us)                    <= 3      1.91     2.17     1.91     model, model bench
acquisition_bandwidth (MHz)            <= 25     16.3     17.2     16.9     model, model bench
output_gated_until_lock (edges)        0         0        0        0        model, model bench
gear_shift_glitches                    0         0        0        0        model, model bench
jitter (ps rms)                        <= 5      6.31     5.90     7.41     estimate, noise bench
logic_bench, logic_reset               0         0, 0     --       --       RTL, logic bench
=====================================  ========  =======  =======  =======  =========================

Analog power is judged at tt only. jitter is not met and stands in
signoff/pending with its figures. monitor_inl (the monitor over
mismatch seeds) and the three rows of the logic's OpenROAD flow have no bench
yet and stand open.

The stretch rows with doubled wire loads gave the figures below, in the same
run.

=====================================  ========  =======  =======  =======
Row (figure)                           Limit     tt       ss_hot   ff_cold
=====================================  ========  =======  =======  =======
dco_fmin_wire2 (GHz)                   <= 3.25   2.235    1.560    3.056
dco_fmax_wire2 (GHz)                   >= 6.5    10.220   6.994    14.503
dco_band_overlap_wire2 (%)             >= 20     42.6     41.4     47.3
bbpd_offset_wire2 (ps)                 <= 10     0.22     --       0.49
tdc_lsb_wire2 (ps)                     <= 3      1.82     2.22     1.48
jitter_stretch (ps rms)                <= 4      6.31     5.90     7.41
=====================================  ========  =======  =======  =======

At ss_hot with doubled wire loads the detector bench stops, because late is
not at a rail within the window that the bench allows. That case has no
figure and is an open weakness of the detector.

4.1 Loop bench
--------------

The loop bench fits the behavioural DCO (band and fine code nearest 6.5 GHz,
local fine gain, band ratio) from transistor point runs and the detector's
balance point from a bisection on the transistor detector. A short probe of
the whole transistor deck measures the DCO's frequency in the deck, which
sets the preset code and the reference phase. The whole transistor deck (711
devices, every analog block, the logic through d_cosim, the reference through
50 ohm with 20 ps edges, 60 fF on the output) then runs 11 reference cycles
started in lock, and every reference edge from the second cycle on is moved
10 ps late. The divider's delay and duty are fitted from that run. The
settling run starts 250 ps off with the behavioural DCO and divider, the
transistor detector and the logic, and must settle. It runs on a second core
beside the transistor run, with the divider fitted from the probe. The loop model runs
beside the transistor run from the same codes, start error and step, with its
fine bits weighted to the frequencies that the deck ran at the codes it held,
and the two step responses give the model agreement figure. loop.locked is 1
only when both runs pass the lock rule (the error over the final eight cycles
bounded and not growing, the code moving, every code step moving the feedback
period the right way) with no count or sign error. The bench is described in
the loop bench chapter (doc/blocks/loop.rst).

The loop figures at each corner are listed below. The runs of the bench by
hand in the loop bench chapter (section 7) gave the same figures.

=========================================  ===========  ===========  ===========
Figure                                     tt           ss_hot       ff_cold
=========================================  ===========  ===========  ===========
locked (loop.locked)                       1            1            1
lock rule, transistor run                  1            1            1
lock rule, settling run                    1            1            1
settling run start error (ps)              250.4        97.2         249.6
settling run settled at cycle              186          41           136
count and sign errors                      0, 0         0, 0         0, 0
static_error_ps                            1.75         0.96         2.24
power_mw                                   0.448        0.404        0.488
step_mismatch_pct                          3.20         2.77         3.58
monitor code in the transistor run         62           none         52
devices                                    711          711          711
simulated time (ns)                        1283         1382         1287
CPU (s)                                    1700         1553         1814
=========================================  ===========  ===========  ===========

At ss_hot the monitor's conversion (42 ns) ends after the transistor run,
so no code is read there. The lock transient at tt, from the run by hand,
is plotted in lock_transient_tt.png beside this document. It shows
the settling run (model) and then the transistor run (schematic) with the
model run beside it.

.. image:: lock_transient_tt.png

4.2 Model bench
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
lock_time_n13_us                           2.230        2.230        2.230
lock_time_n26_us                           1.910        2.166        1.910
edges_before_lock                          0            0            0
gear_shift_glitches                        0            0            0
acq_bandwidth_mhz                          16.32        17.21        16.89
calibration, good monitor: offset code     73           60           63
calibration, good monitor: LSB (ps)        1.77         3.26         1.48
calibration, bad monitor: cal_fail         1            1            1
checks_failed                              0            0            0
simulated time (ns)                        18814        19078        18705
CPU (s)                                    999          1004         967
=========================================  ===========  ===========  ===========

The cold starts at every N from 13 to 26 run outside CI (``make
cold-starts``) and are recorded in cold_starts.rst beside this document.
The sweep of ``make cold-starts`` on the same logic (model, four start
phases at every N from 13 to 26 at each corner, fits from the model bench's
transistor runs at that corner) locked all 168 starts with band_fail clear
and the feedback at the reference rate. The longest were 2.294 us at tt
(N = 14), 2.230 us at ss_hot (N = 13) and 2.454 us at ff_cold (N = 14); the
record is in cold_starts.rst.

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
The detector's noise and linearised gain, and the tracking gear's limit cycle
from the loop model at the largest fine step near the lock code, complete
the budget (bbpll/noise.py), integrated from 100 kHz to 125 MHz at 6.5 GHz.

The jitter by source, from the sign-off run of section 4, is listed below.

=========================================  ===========  ===========  ===========
Figure (ps rms)                            tt           ss_hot       ff_cold
=========================================  ===========  ===========  ===========
lock code fine step, largest (% of f)      0.0808       0.0733       0.0967
free-running L(1 MHz) (dBc/Hz)             -77.6        -76.5        -77.9
DCO thermal                                2.01         2.31         1.93
DCO flicker                                0.11         0.11         0.11
detector                                   0.011        0.025        0.020
fine-step limit cycle                      5.98         5.43         7.16
total (noise.jitter_ps)                    6.31         5.90         7.41
CPU (s)                                    176          195          188
=========================================  ===========  ===========  ===========

The jitter row fails at every corner, and the limit cycle of the fine step
dominates it, as the review of the first loop found (V1). The limit cycle
scales with the fine step at about 74 ps rms per % of f, so the largest fine
step crossed must stay below about 0.060% of f for 5 ps. The plot below shows
the phase noise by source at ff_cold, the worst corner, from a run of the
noise bench by hand (``python3 benches/noise_plot.py --corner ff_cold``).

.. image:: phase_noise_ff_cold.png

7. What was run and what was not
================================

The runs behind this datasheet are listed below.

- The sign-off run named in section 4, on a clean clone: the dco, divider,
  outbuf, bbpd, tdc, loop, model and noise benches at tt, ss_hot and
  ff_cold, the dco, bbpd and tdc benches again with doubled wire loads, the
  logic bench once, and the faults pi_sign_slip (logic bench) and
  tdc_arbiter_swap (tdc bench), which both turned their rows from passing to
  failing.
- The benches of each block at the crossings of the corner ranges (slow and
  cold, fast and hot at low supply, passives against transistors), recorded
  in crossings.rst beside this document.
- The cold starts at every N from 13 to 26 (``make cold-starts``) on the
  logic of the sign-off run, recorded in cold_starts.rst.
- The shortened loop bench by hand at tt, ss_hot and ff_cold, on the code of
  the revision that added its figures (section 4.1).

The following was not run: any layout, extraction, DRC or LVS; the monitor
bench over mismatch seeds (monitor_inl); the OpenROAD flow of the logic and
its fault; a sign-off row for the fault in the fine-bank weights, whose patch
exists but whose row (jitter) fails without it; periodic noise analysis;
and N = 13 in the loop bench.
