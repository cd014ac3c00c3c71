* ------------------------------------------------------------------------------
* tdc.sp    vernier ring time-to-digital converter
* ------------------------------------------------------------------------------

* ==============================================================================
* Converter
* ==============================================================================
* Ring A (slow) starts on start, ring B (fast) on stop. The counter counts the
* completed high pulses of ring B until the arbiter sees B lead A, so the code
* is the number of laps before catch-up.

.subckt tdc vdda vss start stop rst
+ ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ done c6 c5 c4 c3 c2 c1 c0

* rings
xring_a vdda vss start ta5 ta4 ta3 ta2 ta1 ta0 ring_a tdc_ring
xring_b vdda vss stop  tb5 tb4 tb3 tb2 tb1 tb0 ring_b tdc_ring

* end of conversion
xarbiter vdda vss ring_a ring_b rst done tdc_arbiter

* laps
xgate    vdda vss ring_b done lap_ck tdc_nor
xcounter vdda vss lap_ck rst c6 c5 c4 c3 c2 c1 c0 lap_counter

* wire loads between cells
cw_ring_a ring_a 0 {0.15f*wire*cscale}
cw_ring_b ring_b 0 {0.15f*wire*cscale}
.ends tdc
