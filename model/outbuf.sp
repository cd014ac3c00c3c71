* ------------------------------------------------------------------------------
* outbuf.sp    behavioural output gate, XSPICE digital
* ------------------------------------------------------------------------------

* ==============================================================================
* Two flops on the falling clock edge, latch open while ck is low
* ==============================================================================
.subckt outbuf_model ck en out
+ flop_delay=10p latch_delay=8p gate_delay=5p
ainv   ck nck ginv
aq1    en nck zero zero q1 nq1 flop
aq2    q1 nck zero zero q2 nq2 flop
alatch q2 nck zero zero hold nhold latch
agate  [ck hold] out gand
azero  zero pulldown

.model ginv     d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model gand     d_and(rise_delay={gate_delay} fall_delay={gate_delay} input_load=0)
.model flop     d_dff(clk_delay={flop_delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+                     fall_delay=1e-12 ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model latch    d_dlatch(data_delay={latch_delay} enable_delay={latch_delay} set_delay=1e-12
+                        reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0
+                        data_load=0 enable_load=0 set_load=0 reset_load=0)
.model pulldown d_pulldown(load=0)
.ends outbuf_model
