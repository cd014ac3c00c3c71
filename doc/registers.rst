=====================================
bbpll_ctrl registers and logic ports
=====================================

1. Register port
================

The logic is configured over a synchronous port clocked by ref. A write takes
effect at the ref edge where reg_we is high, and reg_rdata follows reg_addr
without a clock. Fields not listed read as zero and ignore writes.

The register map is given below.

======= =========== ======= =====================================================
Address Register    Access  Content
======= =========== ======= =====================================================
0x0     CTRL        RW      commands and manual band enable
0x1     DIVN        RW      feedback division ratio N
0x2     GEAR_ACQ    RW      acquisition gear gains
0x3     GEAR_TRK    RW      tracking gear gains
0x4     PRESET      RW      start codes and start mode
0x5     MON_CTRL    RW      monitor commands, sample count and trims
0x6     STATUS      R, W1C  flags and current codes
0x7     CODES       R       current band and fine codes
0x8     MON_MIN     R       smallest monitor code, offset removed
0x9     MON_MAX     R       largest monitor code, offset removed
0xA     MON_SUM     R       sum of monitor codes, offset removed
0xB     MON_SUMSQ   R       sum of squared monitor codes, offset removed
0xC     MON_OFS     R       calibrated monitor offset
0xD     BAND_STEP   R       learned band step in fine codes
0xE     STATE       R       sequencer state
======= =========== ======= =====================================================

2. Fields
=========

2.1 CTRL
--------

Bits 0, 1 and 3 are commands that act in the cycle of the write and are not
stored. The fields of CTRL are listed below.

===== =========== ===== ========================================================
Bits  Field       Reset Description
===== =========== ===== ========================================================
0     start       0     start the loop (see section 3)
1     restart     0     cold start, ignoring PRESET
2     manual_band 0     a cold start skips the band search and starts the fine
                        search in the PRESET band
3     trim        0     trim search of ring B, followed by a calibration
===== =========== ===== ========================================================

2.2 DIVN
--------

The division ratio and the divider code derived from it are listed below.

===== ====== ===== =============================================================
Bits  Field  Reset Description
===== ====== ===== =============================================================
4:0   n      26    feedback ratio, 13 to 26
===== ====== ===== =============================================================

A write outside 13 to 26 is refused and sets STATUS.err. A valid write while
the loop runs gates the output, clears lock and restarts from the band search.
The divider is programmed as in the table below.

======== ======= ===============
N        div_ext div_p
======== ======= ===============
16 to 26 0       N - 16
13 to 15 1       N - 8 (bit 3 is 0)
======== ======= ===============

2.3 GEAR_ACQ and GEAR_TRK
-------------------------

Both gear registers share the layout below. The integrator holds eight
fraction bits below the fine code.

===== ===== ======== ======== ==================================================
Bits  Field ACQ rst. TRK rst. Description
===== ===== ======== ======== ==================================================
3:0   beta  4        1        proportional gain, fine LSB per decision
11:4  alpha 32       4        integral gain, 1/64 fine LSB per decision
===== ===== ======== ======== ==================================================

The acquisition gear updates every fourth cycle on the mean of four decisions.
The tracking gear updates every cycle. The reset gains are the acquisition
gear's beta_a = 4 LSB and alpha_a = 1/2 LSB, and the tracking gear's
beta_t = 1 LSB and alpha_t = 1/16 LSB.

2.4 PRESET
----------

The fields of PRESET are listed below.

===== ===== ===== ==============================================================
Bits  Field Reset Description
===== ===== ===== ==============================================================
4:0   band  16    band code at start, and manual band
12:5  fine  128   fine code at start
13    track 0     start in the tracking gear, locked, output enabled
14    align 0     with track, restart the divider before tracking starts
===== ===== ===== ==============================================================

2.5 MON_CTRL
------------

Bits 0 and 1 are commands and are not stored. The fields of MON_CTRL are listed
below.

===== ========= ===== ==========================================================
Bits  Field     Reset Description
===== ========= ===== ==========================================================
0     calibrate 0     measure the offset over the sample count
1     run       0     accumulate over the sample count
3:2   samples   1     sample count 2^(2 x samples + 2), 4 to 256
9:4   trim_a    35    ring A trim, mon_trim_a
15:10 trim_b    32    ring B trim, mon_trim_b; the trim search writes it
===== ========= ===== ==========================================================

2.6 STATUS
----------

Writing 1 to a W1C bit clears it. The fields of STATUS are listed below.

===== ============ ====== =======================================================
Bits  Field        Access Description
===== ============ ====== =======================================================
0     lock         R      lock declared, tracking gear
1     loss_of_lock W1C    a run of equal decisions over 32 cycles in tracking
2     band_fail    R      no band reaches the target, output gated
3     cal_fail     W1C    a conversion took over 32 cycles or gave code 0 or 127
4     err          W1C    DIVN write outside 13 to 26
9:5   band         R      current band code
15:10 fine         R      current fine code, bits 7:2
===== ============ ====== =======================================================

loss_of_lock and band_fail are also cleared by the next start, restart or
valid DIVN write. cal_fail is also cleared by the next calibrate or run
command, and err by a valid DIVN write.

2.7 Read-only registers
-----------------------

The read-only registers hold the fields below.

======= ====== ============================================================
Address Bits   Description
======= ====== ============================================================
0x7     7:0    fine code
0x7     12:8   band code
0x8     15:0   MON_MIN, two's complement
0x9     15:0   MON_MAX, two's complement
0xA     15:0   MON_SUM, two's complement, saturates at -32768 and 32767
0xB     15:0   MON_SUMSQ, saturates at 65535
0xC     6:0    monitor offset, mean code of the last calibration
0xD     7:0    band step learned in the last start, 112 after reset
0xE     3:0    sequencer state (see section 3)
======= ====== ============================================================

3. Start and sequencer states
=============================

A write of CTRL.start chooses the start mode from PRESET. PRESET counts only
when it was written after the previous start or restart. The start modes are
listed below.

======================= ========================================================
Condition               Start
======================= ========================================================
PRESET written, track   tracking gear at the PRESET codes, locked, output on
PRESET written          acquisition gear at the PRESET codes, output gated
manual_band             fine search in the PRESET band, output gated
otherwise               band search, fine search, acquisition, tracking
======================= ========================================================

The sequencer states read in STATE are listed below.

===== ==================================================================
Value State
===== ==================================================================
0     idle, codes follow PRESET, divider running
1     band search, settling
2     band search, counting feedback edges
3     fine search, divider restart
4     fine search, waiting for the decision
5     divider restart before a gear
6     acquisition gear
7     tracking gear
8     band failure, output gated
===== ==================================================================

4. Co-simulation ports
======================

The d_cosim wrapper bbpll_ctrl_cosim takes one input vector and gives one
output vector, written most significant bit first in the d_cosim node lists.
The input bits are listed below.

======= ==============
Bits    Signal
======= ==============
32      rst_n
31      ref
30      late
29      div_clk
28      mon_done
27:21   mon_code[6:0]
20      reg_we
19:16   reg_addr[3:0]
15:0    reg_wdata[15:0]
======= ==============

The output bits are listed below.

======= ================
Bits    Signal
======= ================
35:31   band[4:0]
30:23   fine[7:0]
22:19   div_p[3:0]
18      div_ext
17      div_restart
16      out_en
15      mon_arm
14      mon_cal
13:8    mon_trim_a[5:0]
7:2     mon_trim_b[5:0]
1       lock
0       loss_of_lock
======= ================

All outputs change on the rising edge of ref.
