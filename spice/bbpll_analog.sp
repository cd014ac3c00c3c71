* ------------------------------------------------------------------------------
* bbpll_analog.sp    analog top of the fabric clock synthesiser
* ------------------------------------------------------------------------------
.subckt bbpll_analog vdda vss ref clk_out
+ band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ track3 track2 track1 track0
+ div_p3 div_p2 div_p1 div_p0 div_ext div_restart out_en late div_clk
+ mon_arm mon_cal mon_trim_a5 mon_trim_a4 mon_trim_a3 mon_trim_a2 mon_trim_a1 mon_trim_a0
+ mon_trim_b5 mon_trim_b4 mon_trim_b3 mon_trim_b2 mon_trim_b1 mon_trim_b0
+ mon_done mon_code6 mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0

* oscillator
xdco vdda vss band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ track3 track2 track1 track0 ck_div ck_out dco

* feedback path
xdivider vdda vss ck_div div_p3 div_p2 div_p1 div_p0 div_ext div_restart div_raw divider
xretimer vdda vss ck_div div_raw div_clk divb retimer

* detector
xbbpd vdda vss ref div_clk divb late bbpd

* output
xoutbuf vdda vss ck_out out_en clk_out outbuf

* monitor
xmonitor vdda vss ref div_clk mon_arm mon_cal
+ mon_trim_a5 mon_trim_a4 mon_trim_a3 mon_trim_a2 mon_trim_a1 mon_trim_a0
+ mon_trim_b5 mon_trim_b4 mon_trim_b3 mon_trim_b2 mon_trim_b1 mon_trim_b0
+ mon_done mon_code6 mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0 monitor

* wire loads between blocks
cw_ck_div  ck_div  0 {0.15f*wire*cscale}
cw_ck_out  ck_out  0 {0.15f*wire*cscale}
cw_div_raw div_raw 0 {0.15f*wire*cscale}
cw_div_clk div_clk 0 {0.15f*wire*cscale}
cw_divb    divb    0 {0.15f*wire*cscale}
cw_ref     ref     0 {0.15f*wire*cscale}
cw_late    late    0 {0.15f*wire*cscale}
.ends bbpll_analog
