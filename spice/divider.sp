* ------------------------------------------------------------------------------
* divider.sp    extended-range chain of four TSPC 2/3 cells
* ------------------------------------------------------------------------------
* N >= 16: ext = 0, p3..p0 = N - 16. N <= 15: ext = 1, p2..p0 = N - 8, p3 is
* ignored and cell 3 runs free. out is the widened feedback clock from div_ext:
* it rises on the ck edge that raises mod0 and stays low for 10 ck periods (6 with ext).
.subckt divider vdda vss ck p3 p2 p1 p0 ext restart out

* chain
xcell0 vdda vss ck m1     p0   rst c1 m0 div23
xcell1 vdda vss c1 m2     p1   rst c2 m1 div23
xcell2 vdda vss c2 modin2 p2   rst c3 m2 div23
xcell3 vdda vss c3 vdda   p3   rst c4 m3 div23

* restart, range extension and output
xglue vdda vss ck restart ext c1 c2 c4 m1 m2 m3 rst modin2 out div_ext

* wire loads between cells
cw_c1     c1     0 {0.15f*wire*cscale}
cw_c2     c2     0 {0.15f*wire*cscale}
cw_c3     c3     0 {0.15f*wire*cscale}
cw_c4     c4     0 {0.15f*wire*cscale}
cw_m0     m0     0 {0.15f*wire*cscale}
cw_m1     m1     0 {0.15f*wire*cscale}
cw_m2     m2     0 {0.15f*wire*cscale}
cw_m3     m3     0 {0.15f*wire*cscale}
cw_rst    rst    0 {0.15f*wire*cscale}
cw_modin2 modin2 0 {0.15f*wire*cscale}
.ends divider
