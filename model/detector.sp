* ------------------------------------------------------------------------------
* detector.sp    behavioural bang-bang detector, XSPICE digital
* ------------------------------------------------------------------------------
* sample must rise at the reference crossing plus the fitted balance point,
* less half the div edge, because div is the digital feedback before its
* dac_bridge. late is then 1 when the feedback edge came after that instant.

.subckt detector_model sample div late
+ resolve=60p
aninv  div ndiv ginv
aflop  ndiv sample zero zero late nlate flop
azero  zero pulldown

.model ginv     d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model flop     d_dff(clk_delay={resolve} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+                     fall_delay=1e-12 ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model pulldown d_pulldown(load=0)
.ends detector_model
