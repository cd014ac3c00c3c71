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

* ==============================================================================
* Core with set low times, behind a restart synchroniser
* ==============================================================================
* The transistor divider holds its output low for a fixed count of DCO
* periods, so this core ends the high phase where the count reaches a set
* low count instead of N/2. With the range extension the transistor output
* alternates between two high times, so the low count alternates between
* dl4..dl0 (first output period after a restart) and dm4..dm0. Stretching the
* plain core's output by delays instead would move the first edge after a
* restart by whole DCO periods, which the fine search reads as a frequency
* error. The restart flop samples on the rising clock edge like the
* transistor divider, whose first output comes from the (N+1)th edge after
* the release.
.subckt divider_model_synced dck dp3 dp2 dp1 dp0 dext drestart dl4 dl3 dl2 dl1 dl0
+ dm4 dm3 dm2 dm1 dm0 dout dnout
+ rise_delay=30p fall_delay=30p
.param tg=1e-12

* restart synchroniser
async drestart dck zero zero srestart nsrestart syncflop
agnr  srestart nrestart ginv

* decrement
agz0  dc0 z0 ginv
agd1  [dc1 z0] dec1 gxor
agz01 [dc0 dc1] z01 gnor
agd2  [dc2 z01] dec2 gxor
agz02 [dc0 dc1 dc2] z02 gnor
agd3  [dc3 z02] dec3 gxor
agz03 [dc0 dc1 dc2 dc3] z03 gnor
agd4  [dc4 z03] dec4 gxor

* terminal count and load
aghi  [dc1 dc2 dc3 dc4] hizero gnor
agtc  [dc0 hizero] tc gand
agld  [tc srestart] load gor
agnl  load nload ginv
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

* output period parity, 1 in the first period after a restart
agtp  [par tc] tpar gxor
agpn  [tpar nrestart] parnext gand
agnp  par npar ginv
agsa0 [par dl0] sa0 gand
agsb0 [npar dm0] sb0 gand
ags0  [sa0 sb0] lo0 gor
agsa1 [par dl1] sa1 gand
agsb1 [npar dm1] sb1 gand
ags1  [sa1 sb1] lo1 gor
agsa2 [par dl2] sa2 gand
agsb2 [npar dm2] sb2 gand
ags2  [sa2 sb2] lo2 gor
agsa3 [par dl3] sa3 gand
agsb3 [npar dm3] sb3 gand
ags3  [sa3 sb3] lo3 gor
agsa4 [par dl4] sa4 gand
agsb4 [npar dm4] sb4 gand
ags4  [sa4 sb4] lo4 gor

* end of the high phase: next count equals the low count
agx0  [z0 lo0] x0 gxor
agx1  [dec1 lo1] x1 gxor
agx2  [dec2 lo2] x2 gxor
agx3  [dec3 lo3] x3 gxor
agx4  [dec4 lo4] x4 gxor
ageq  [x0 x1 x2 x3 x4] eq gnor
agneq eq neq ginv
agho  [state neq] hold gand
agsn  [tc hold] setnext gor
agon  [setnext nrestart] onext gand

* registers
afc0  nx0 dck zero zero dc0 ndc0 flop
afc1  nx1 dck zero zero dc1 ndc1 flop
afc2  nx2 dck zero zero dc2 ndc2 flop
afc3  nx3 dck zero zero dc3 ndc3 flop
afc4  nx4 dck zero zero dc4 ndc4 flop
afo   onext dck zero zero state nstate flop
afp   parnext dck zero zero par npar_unused flop
azero zero pulldown

* output timing
aout  state dout outdelay
anout state dnout outinvdelay

.model ginv     d_inverter(rise_delay={tg} fall_delay={tg} input_load=0)
.model gxor     d_xor(rise_delay={tg} fall_delay={tg} input_load=0)
.model gand     d_and(rise_delay={tg} fall_delay={tg} input_load=0)
.model gor      d_or(rise_delay={tg} fall_delay={tg} input_load=0)
.model gnor     d_nor(rise_delay={tg} fall_delay={tg} input_load=0)
.model flop     d_dff(clk_delay={tg} set_delay={tg} reset_delay={tg} rise_delay={tg} fall_delay={tg} ic=0
+                     data_load=0 clk_load=0 set_load=0 reset_load=0)
.model syncflop d_dff(clk_delay={tg} set_delay={tg} reset_delay={tg} rise_delay={tg} fall_delay={tg} ic=1
+                     data_load=0 clk_load=0 set_load=0 reset_load=0)
.model pulldown d_pulldown(load=0)
.model outdelay    d_buffer(rise_delay={rise_delay} fall_delay={fall_delay} input_load=0)
.model outinvdelay d_inverter(rise_delay={fall_delay} fall_delay={rise_delay} input_load=0)
.ends divider_model_synced
