* cosim_smoke.sp    bbpll_ctrl through d_cosim: DIVN, PRESET, start, late
* Run from the project root after make logic-cosim:
*   ngspice -b logic/tb/cosim_smoke.sp

* ==============================================================================
* Reference, 250 MHz with 20 ps edges, rising at 1 ns + k * 4 ns
* ==============================================================================
vref  ref_a 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
aref  [ref_a] [ref] ref_adc
.model ref_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

* ==============================================================================
* Register port, reset and late from a vector file
* ==============================================================================
astim [rst_n late mon_done mc6 mc5 mc4 mc3 mc2 mc1 mc0 we a3 a2 a1 a0
+      w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] stimulus
.model stimulus d_source(input_file="logic/tb/cosim_smoke.stim")

* ==============================================================================
* Logic; div_clk is the reference here
* ==============================================================================
actrl [rst_n ref late ref mon_done mc6 mc5 mc4 mc3 mc2 mc1 mc0 we a3 a2 a1 a0
+      w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+     [b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 k3 k2 k1 k0 p3 p2 p1 p0 dext drst oen
+      marm mcal ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 lock lol
+      bfail cfail err st3 st2 st1 st0] control
.model control d_cosim(simulation="build/logic/bbpll_ctrl_cosim.so")

* ==============================================================================
* Codes back to analog, 1 V a bit
* ==============================================================================
adac [f7 f6 f5 f4 f3 f2 f1 f0 k3 k2 k1 k0 b4 b3 b2 b1 b0 p3 p2 p1 p0 dext oen lock lol]
+    [af7 af6 af5 af4 af3 af2 af1 af0 ak3 ak2 ak1 ak0 ab4 ab3 ab2 ab1 ab0 ap3 ap2 ap1 ap0
+     adext aoen alock alol] code_dac
.model code_dac dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
bword word_v 0 v = 4*(128*v(af7) + 64*v(af6) + 32*v(af5) + 16*v(af4) + 8*v(af3) + 4*v(af2) + 2*v(af1) + v(af0))
+ + 8*v(ak3) + 4*v(ak2) + 2*v(ak1) + v(ak0)
bband band_v 0 v = 16*v(ab4) + 8*v(ab3) + 4*v(ab2) + 2*v(ab1) + v(ab0)
bdivp divp_v 0 v = 8*v(ap3) + 4*v(ap2) + 2*v(ap1) + v(ap0)
rword word_v 0 1k
rband band_v 0 1k
rdivp divp_v 0 1k

* ==============================================================================
* Measures
* ==============================================================================
.tran 20p 320n
.meas tran word_start find v(word_v)  at=18n
.meas tran word_up    find v(word_v)  at=118n
.meas tran word_down  find v(word_v)  at=218n
.meas tran word_again find v(word_v)  at=318n
.meas tran band_end    find v(band_v)  at=318n
.meas tran divp_end    find v(divp_v)  at=318n
.meas tran divext_end  find v(adext)   at=318n
.meas tran out_en_end  find v(aoen)    at=318n
.meas tran lock_end    find v(alock)   at=318n
.meas tran lol_end     find v(alol)    at=318n
.meas tran t_end find time at=320n

.end
