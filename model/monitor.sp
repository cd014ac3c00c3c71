* ------------------------------------------------------------------------------
* monitor.sp    behavioural phase-error monitor, XSPICE digital
* ------------------------------------------------------------------------------
* XSPICE gates and flops never switch sooner than 1 ps after their input, and a
* flop takes 2 ps (clock and output delay). Every fixed delay below is the
* fitted figure less the gates on its path, so keep the gate count of each
* path as it is.

* ==============================================================================
* Triggered ring with a 6-bit trim
* ==============================================================================
* out first rises trigger plus half a period after trig, and then once a
* period. It stays low while trig is low. Trim bit k adds 2^k step / 2 to the
* half period.

.subckt monitor_ring trig t5 t4 t3 t2 t1 t0 out
+ period0=420p step=0.58p trigger=10p
.param half0  = {period0 / 2}
.param base   = {half0 - 1p - 6 * 3p}
.param launch = {max(trigger - 1p, 1p)}

atrig trig trig_late   launchdelay
anand [trig_late loop] ring0 gnand
abase ring0 ring1      basedelay

* trim stages, least significant first
ad0 ring1 short0 gbuf
al0 ring1 long0  trim0
aa0 [short0 ~t0] pass0 gand
ab0 [long0 t0]   take0 gand
ao0 [pass0 take0] ring2 gor

ad1 ring2 short1 gbuf
al1 ring2 long1  trim1
aa1 [short1 ~t1] pass1 gand
ab1 [long1 t1]   take1 gand
ao1 [pass1 take1] ring3 gor

ad2 ring3 short2 gbuf
al2 ring3 long2  trim2
aa2 [short2 ~t2] pass2 gand
ab2 [long2 t2]   take2 gand
ao2 [pass2 take2] ring4 gor

ad3 ring4 short3 gbuf
al3 ring4 long3  trim3
aa3 [short3 ~t3] pass3 gand
ab3 [long3 t3]   take3 gand
ao3 [pass3 take3] ring5 gor

ad4 ring5 short4 gbuf
al4 ring5 long4  trim4
aa4 [short4 ~t4] pass4 gand
ab4 [long4 t4]   take4 gand
ao4 [pass4 take4] ring6 gor

ad5 ring6 short5 gbuf
al5 ring6 long5  trim5
aa5 [short5 ~t5] pass5 gand
ab5 [long5 t5]   take5 gand
ao5 [pass5 take5] loop gor

aout loop out ginv

.model gbuf  d_buffer(rise_delay=1p fall_delay=1p input_load=0)
.model ginv  d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model gand  d_and(rise_delay=1p fall_delay=1p input_load=0)
.model gor   d_or(rise_delay=1p fall_delay=1p input_load=0)
.model gnand d_nand(rise_delay=1p fall_delay=1p input_load=0)
.model launchdelay d_buffer(rise_delay={launch} fall_delay={launch} input_load=0)
.model basedelay   d_buffer(rise_delay={base} fall_delay={base} input_load=0)
.model trim0 d_buffer(rise_delay={1p + 0.5 * step}  fall_delay={1p + 0.5 * step}  input_load=0)
.model trim1 d_buffer(rise_delay={1p + 1 * step}    fall_delay={1p + 1 * step}    input_load=0)
.model trim2 d_buffer(rise_delay={1p + 2 * step}    fall_delay={1p + 2 * step}    input_load=0)
.model trim3 d_buffer(rise_delay={1p + 4 * step}    fall_delay={1p + 4 * step}    input_load=0)
.model trim4 d_buffer(rise_delay={1p + 8 * step}    fall_delay={1p + 8 * step}    input_load=0)
.model trim5 d_buffer(rise_delay={1p + 16 * step}   fall_delay={1p + 16 * step}   input_load=0)
.ends monitor_ring

* ==============================================================================
* Core: front end, vernier and lap counter on digital nodes
* ==============================================================================

.subckt monitor_model_core ref div arm cal ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ done c6 c5 c4 c3 c2 c1 c0
+ period_a0=420p step_a=0.58p trigger_a=10p period_b0=420p step_b=0.58p trigger_b=10p
+ offset_div=129p offset_cal=128p
.param delay_div = {offset_div - 2p}
.param delay_cal = {offset_cal - 2p}

* front end
* START and STOP are cleared while arm is low. The mux gates add 2 ps to the
* STOP clock, the same as the clock-to-Q of the START flop, so the interval
* from START to STOP is the offset.
astart arm ref null ~arm start start_n flop
adiv   div div_late  divdelay
aref   ref ref_late  caldelay
arun   [div_late ~cal] stop_run gand
acal   [ref_late cal]  stop_cal gand
amux   [stop_run stop_cal] stop_ck gor
astop  start stop_ck null ~arm stop stop_n flop

* rings
xring_a start ta5 ta4 ta3 ta2 ta1 ta0 ring_a monitor_ring
+ period0={period_a0} step={step_a} trigger={trigger_a}
xring_b stop tb5 tb4 tb3 tb2 tb1 tb0 ring_b monitor_ring
+ period0={period_b0} step={step_b} trigger={trigger_b}

* arbiter
* J = ring B and K = 0 samples ring B on each ring A edge and holds done once
* it has risen, like the keeper of the transistor arbiter.
aarbiter ring_b zero ring_a null ~arm done done_n hold
azero zero low

* lap counter on the falling edges of ring B until done
alap [ring_b done] lap_ck gnor
aone one high
ac0 one lap_ck null ~arm c0 c0_n toggle
ac1 one c0_n   null ~arm c1 c1_n toggle
ac2 one c1_n   null ~arm c2 c2_n toggle
ac3 one c2_n   null ~arm c3 c3_n toggle
ac4 one c3_n   null ~arm c4 c4_n toggle
ac5 one c4_n   null ~arm c5 c5_n toggle
ac6 one c5_n   null ~arm c6 c6_n toggle

.model gand   d_and(rise_delay=1p fall_delay=1p input_load=0)
.model gor    d_or(rise_delay=1p fall_delay=1p input_load=0)
.model gnor   d_nor(rise_delay=1p fall_delay=1p input_load=0)
.model low    d_pulldown(load=0)
.model high   d_pullup(load=0)
.model divdelay d_buffer(rise_delay={delay_div} fall_delay={delay_div} input_load=0)
.model caldelay d_buffer(rise_delay={delay_cal} fall_delay={delay_cal} input_load=0)
.model flop   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+                   data_load=0 clk_load=0 set_load=0 reset_load=0)
.model hold   d_jkff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+                    jk_load=0 clk_load=0 set_load=0 reset_load=0)
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+                   t_load=0 clk_load=0 set_load=0 reset_load=0)
.ends monitor_model_core

* ==============================================================================
* Pins of the transistor monitor
* ==============================================================================
* The input bridges fire on the first time point past vdd/2, so ref and div
* each carry up to one max step of timing error. In calibration both ends of
* the interval come from the same ref event and the error cancels.

.subckt monitor_model vdda vss ref div arm cal
+ ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ done c6 c5 c4 c3 c2 c1 c0
+ period_a0=420p step_a=0.58p trigger_a=10p period_b0=420p step_b=0.58p trigger_b=10p
+ offset_div=129p offset_cal=128p edge=20p
aadc [ref div arm cal ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0]
+ [ref_d div_d arm_d cal_d ta5_d ta4_d ta3_d ta2_d ta1_d ta0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d] sense
xcore ref_d div_d arm_d cal_d ta5_d ta4_d ta3_d ta2_d ta1_d ta0_d tb5_d tb4_d tb3_d tb2_d tb1_d tb0_d
+ done_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d monitor_model_core
+ period_a0={period_a0} step_a={step_a} trigger_a={trigger_a}
+ period_b0={period_b0} step_b={step_b} trigger_b={trigger_b}
+ offset_div={offset_div} offset_cal={offset_cal}
adac [done_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [done c6 c5 c4 c3 c2 c1 c0] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge}
+                       input_load=0)
.ends monitor_model
