.. ----------------------------------------------------------------------------
.. model.rst    behavioural loop blocks and the settling run
.. ----------------------------------------------------------------------------

====================================
Loop model: behavioural blocks
====================================

1. Behavioural DCO
==================

The DCO model (``model/dco.va``, OpenVAF) integrates its phase, in cycles, on an
internal node with ``ddt(V(phase)) = f`` and drives ``ck_div`` and ``ck_out``
with ``vdd/2 * (1 + tanh(6 sin(2 pi phase)))`` through 100 ohm. Its ports are
those of the transistor cell ``dco``. The frequency follows the codes as

    f = f_band * band_ratio^(band - band_ref) * (1 + k_fine * (fine - 128))

The operating point holds the phase at ``phase0``. Once time advances the
holding conductance is switched off, so the phase carries no leak and a
constant frequency is integrated exactly. Each code bit is decoded through a
tanh one twentieth of the supply wide, so the frequency changes smoothly during
a 20 ps code edge.

The parameters are listed below.

=============  ===========  ==================================================
Parameter      Default      Meaning
=============  ===========  ==================================================
f_band         6.5 GHz      frequency at band_ref with fine = 128
k_fine         4e-4         relative frequency step per fine LSB
band_ratio     1.047        geometric band step
band_ref       16           band at which f_band was fitted
phase0         0            initial phase in cycles
delay          0            output delay
sharpness      6            tanh gain on the sine (edge about 11 ps at 6.5 GHz)
rout           100 ohm      output resistance
=============  ===========  ==================================================

2. Behavioural divider
======================

``model/divider.sp`` holds ``divider_model`` (ports ``vdda vss ck p3 p2 p1 p0
ext restart out``) and ``divider_model_pair`` (ports ``vdda vss ck p3 p2 p1 p0
ext restart div divb``). Both share an XSPICE core: a 5-bit down counter that
runs N, N-1 ... 1 and reloads N, with the output high for ceil(N/2) clock
cycles from the reload. The modulus is programmed as on the transistor divider,
as shown below.

======  ==========  =====================
ext     p           N
======  ==========  =====================
0       p[3:0]      16 + p
1       p[2:0]      8 + p
======  ==========  =====================

``restart = 1`` holds the counter at N and the output low. The first rising
output edge comes N clock cycles after the first clock edge that finds restart
low, plus the rising delay. Every gate and flop has a delay of 1 fs, the input
adc_bridge 1 ps, and the output dac_bridge the edge given (20 ps by default). In
the pair, ``div`` and ``divb`` switch at the same instant with equal linear
edges, so they cross at mid-supply.

The output delays are the parameters ``rise_delay`` and ``fall_delay``.
``behaviour.divider_delays`` derives them from a fitted delay and duty for a
given N and DCO period. It removes the lag that the bridges add on their own,
which is half the output edge, half the transient's max step and 3 ps more
(measured with a 0.25 ps max step). The adc_bridge fires on the first time
point past the clock crossing, so the max step must stay at 1 ps or less.

3. Fits
=======

``behaviour.fit_dco`` fits f_band, k_fine and band_ratio to (band, fine,
frequency) points by least squares on the relative error (Gauss-Newton from a
log-linear start). Real bands are not exactly geometric, so by default f_band is
then scaled to meet the mean of the points at band_ref, where the loop runs.
The fit refuses fewer than three points, a single band or fine code, codes out
of range, and frequencies that are not finite and positive.
``behaviour.preset_codes`` returns the model's band and fine code for a target
frequency.

``behaviour.fit_divider`` takes the clock's rising edges and the output's
rising and falling edges. The delay is measured from each output rising edge
back to the latest clock rising edge before it, so it is known modulo one clock
period, which is all the model needs. The duty is the mean high time over the
mean period.

4. Settling run
===============

``settle.settle`` writes and runs the settling deck: the reference (250 MHz,
20 ps edges, through ``{50*rscale}``), the fitted DCO and ``divider_model_pair``,
the transistor ``bbpd`` from its cell netlist, and the logic through d_cosim
(output delay 50 ps) with every bridge's delays and edges set (dac_bridge edges
20 ps). The monitor inputs of the logic are held low. A d_source file drives
reset and the register writes, one a cycle on falling reference edges. The
timeline is given below.

=========  ==================================================================
Ref edge   Event
=========  ==================================================================
0 to 1     rst_n low
2          DIVN = N
3          PRESET = band, fine, start in the tracking gear, no alignment
4          CTRL.start, codes reach the DCO
6          start cycle: the phase error here is the start error
=========  ==================================================================

The start error is set by the bench, not by the logic. The bench holds the
divider in restart from time zero and releases it between two DCO edges. A
probe run to cycle 7 releases it 0.5 ns after edge 4 and measures the error at
the start cycle. The main run moves the release by whole DCO periods and the
DCO's initial phase by the remaining fraction, so that the error at the start
cycle is the requested one (250 ps by default). PRESET alignment is left off
because its divider restart would remove that error.

The run returns, per reference cycle from the start cycle on, the phase error
at the detector inputs (``div`` rising crossing minus ``ref`` rising crossing,
positive when the feedback is late), the fine and band codes, the late decision
and the lock and loss_of_lock flags, all sampled 0.25 ns before the next
reference edge. The error has settled at the first cycle from which every
window of 32 cycles has a mean within the bound (10 ps by default) and a linear
trend over the window within the same bound.

The transient's max step is 0.987 ps. The main run costs about 0.4 s of CPU
per simulated ns with the 26-device detector.

5. Settling runs made
=====================

The settling run was made at N = 26 against the transistor ``bbpd`` netlist
written by xschem and the logic library built with vlnggen. The DCO fit was a
placeholder, not yet taken from the transistor DCO bench (f_band = 6.49 GHz at
band 16, k_fine = 4e-4, band_ratio = 1.047), with a divider delay of 45 ps and
a duty of 0.5. The preset came out as band 16, fine 132 (6.5004 GHz). The
results are given below, all from the model with the transistor detector.

=========  ========  =======  =========  ========  ===========  =====
Corner     Start     Settled  Final      Spread    lock again   CPU
           error ps  cycle    mean ps    ps        cycle        s
=========  ========  =======  =========  ========  ===========  =====
tt         249.4     117      -2.3       30.6      140          269
ss_hot     249.4     117      -2.3       30.6      140          229
ff_cold    249.4     123      -2.3       30.6      140          270
=========  ========  =======  =========  ========  ===========  =====

Each run covers 160 cycles after the start cycle (700 ns including the probe
run). The error falls from 250 ps to -63 ps in the tracking gear. A run of 32
equal decisions raises loss_of_lock at cycle 28, which returns the logic to
the acquisition gear, and lock is declared again at cycle 140. The DCO and
divider are ideal, so the three corners differ only where the detector's
decision differs, which happened once at ff_cold.
