* ------------------------------------------------------------------------------
* detector.sp    behavioural bang-bang detector, XSPICE digital
* ------------------------------------------------------------------------------
* sample_early and sample_late rise at the reference crossing plus the
* balance point after an early and after a late decision, less half the div
* edge, because div is the digital feedback before its dac_bridge. late is 1
* when the feedback edge came after the instant that the held decision
* picks. decide rises after both instants; late follows it by resolve.
* The flops take div itself and give late on their inverted output, so no
* gate delay moves the threshold.

.subckt detector_model sample_early sample_late decide div late
+ resolve=60p

* div at each instant
afe   div sample_early zero zero div_e late_e take
afl   div sample_late  zero zero div_l late_l take

* the instant that the held decision picks
anl   late held_early ginv
ape   [late_e held_early] pick_e gand
apl   [late_l late] pick_l gand
apick [pick_e pick_l] picked gor
aout  picked decide zero zero late nlate flop
azero zero pulldown

.model take     d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15
+                     fall_delay=1e-15 ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model flop     d_dff(clk_delay={resolve} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+                     fall_delay=1e-12 ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model ginv     d_inverter(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model gand     d_and(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model gor      d_or(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model pulldown d_pulldown(load=0)
.ends detector_model
