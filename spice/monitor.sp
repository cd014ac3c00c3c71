* ------------------------------------------------------------------------------
* monitor.sp    phase-error monitor: front end and vernier TDC
* ------------------------------------------------------------------------------

* ==============================================================================
* Monitor
* ==============================================================================

.subckt monitor vdda vss ref div arm cal
+ ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ done c6 c5 c4 c3 c2 c1 c0

xfront vdda vss ref div arm cal start stop mon_front
xreset vdda vss arm tdc_rst monitor_inv
xtdc   vdda vss start stop tdc_rst
+ ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ done c6 c5 c4 c3 c2 c1 c0 tdc

* wire loads between cells
cw_start   start   0 {0.15f*wire*cscale}
cw_stop    stop    0 {0.15f*wire*cscale}
cw_tdc_rst tdc_rst 0 {0.15f*wire*cscale}
.ends monitor
