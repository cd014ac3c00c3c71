* ------------------------------------------------------------------------------
* divider.sp    behavioural feedback divider, XSPICE digital
* ------------------------------------------------------------------------------
* The adc_bridge on ck fires on the first time point past the clock crossing,
* so keep the transient's max step at 1 ps or less. The bridges add half the
* output edge, half a max step and 3 ps to both output delays.

* ==============================================================================
* Core: down counter N ... 1, output high for ceil(N/2) cycles
* ==============================================================================
.subckt divider_model_core dck dp3 dp2 dp1 dp0 dext drestart dout dnout
+ rise_delay=30p fall_delay=30p
.param tg=1e-15

* decrement
agz0  dc0 z0 ginv
agd1  [dc1 z0] dec1 gxor
agz01 [dc0 dc1] z01 gnor
agd2  [dc2 z01] dec2 gxor
agz02 [dc0 dc1 dc2] z02 gnor
agd3  [dc3 z02] dec3 gxor
agz03 [dc0 dc1 dc2 dc3] z03 gnor
agd4  [dc4 z03] dec4 gxor

* terminal count (count = 1) and load
aghi  [dc1 dc2 dc3 dc4] hizero gnor
agtc  [dc0 hizero] tc gand
agld  [tc drestart] load gor
agnl  load nload ginv

* modulus, N = ext ? 01ppp : 1pppp
agl4  dext l4 ginv
agl3  [dext dp3] l3 gor

* next count
agm0a [load dp0] m0a gand
agm0b [nload z0] m0b gand
agm0  [m0a m0b] nx0 gor
agm1a [load dp1] m1a gand
agm1b [nload dec1] m1b gand
agm1  [m1a m1b] nx1 gor
agm2a [load dp2] m2a gand
agm2b [nload dec2] m2b gand
agm2  [m2a m2b] nx2 gor
agm3a [load l3] m3a gand
agm3b [nload dec3] m3b gand
agm3  [m3a m3b] nx3 gor
agm4a [load l4] m4a gand
agm4b [nload dec4] m4b gand
agm4  [m4a m4b] nx4 gor

* end of the high phase: count - 1 = N >> 1 = ext ? 001pp : 01ppp
agx0  [z0 dp1] x0 gxor
agx1  [dec1 dp2] x1 gxor
agx2  [dec2 l3] x2 gxor
agx3  [dec3 l4] x3 gxor
ageq  [x0 x1 x2 x3 dec4] eq gnor
agho  [state neq] hold gand
agneq eq neq ginv
agsn  [tc hold] setnext gor
agnr  drestart nrestart ginv
agon  [setnext nrestart] onext gand

* registers
afc0  nx0 dck zero zero dc0 ndc0 flop
afc1  nx1 dck zero zero dc1 ndc1 flop
afc2  nx2 dck zero zero dc2 ndc2 flop
afc3  nx3 dck zero zero dc3 ndc3 flop
afc4  nx4 dck zero zero dc4 ndc4 flop
afo   onext dck zero zero state nstate flop
azero zero pulldown

* output timing
aout  state dout outdelay
anout state dnout outinvdelay

.model ginv    d_inverter(rise_delay={tg} fall_delay={tg} input_load=0)
.model gbuf    d_buffer(rise_delay={tg} fall_delay={tg} input_load=0)
.model gxor    d_xor(rise_delay={tg} fall_delay={tg} input_load=0)
.model gand    d_and(rise_delay={tg} fall_delay={tg} input_load=0)
.model gor     d_or(rise_delay={tg} fall_delay={tg} input_load=0)
.model gnor    d_nor(rise_delay={tg} fall_delay={tg} input_load=0)
.model flop    d_dff(clk_delay={tg} set_delay={tg} reset_delay={tg} rise_delay={tg} fall_delay={tg} ic=0
+                    data_load=0 clk_load=0 set_load=0 reset_load=0)
.model pulldown d_pulldown(load=0)
.model outdelay    d_buffer(rise_delay={rise_delay} fall_delay={fall_delay} input_load=0)
.model outinvdelay d_inverter(rise_delay={fall_delay} fall_delay={rise_delay} input_load=0)
.ends divider_model_core

* ==============================================================================
* Single output, like the transistor divider
* ==============================================================================
.subckt divider_model vdda vss ck p3 p2 p1 p0 ext restart out
+ rise_delay=30p fall_delay=30p edge=20p
aadc [ck p3 p2 p1 p0 ext restart] [dck dp3 dp2 dp1 dp0 dext drestart] sense
xcore dck dp3 dp2 dp1 dp0 dext drestart dout dnout divider_model_core
+ rise_delay={rise_delay} fall_delay={fall_delay}
adac [dout] [out] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge}
+                       input_load=0)
.ends divider_model

* ==============================================================================
* Complementary pair for the detector
* ==============================================================================
* div and divb switch at the same instant with equal linear edges, so they
* cross at mid-supply half an edge after the switching time.
.subckt divider_model_pair vdda vss ck p3 p2 p1 p0 ext restart div divb
+ rise_delay=30p fall_delay=30p edge=20p
aadc [ck p3 p2 p1 p0 ext restart] [dck dp3 dp2 dp1 dp0 dext drestart] sense
xcore dck dp3 dp2 dp1 dp0 dext drestart dout dnout divider_model_core
+ rise_delay={rise_delay} fall_delay={fall_delay}
adac [dout dnout] [div divb] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge}
+                       input_load=0)
.ends divider_model_pair
