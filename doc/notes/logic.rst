Logic design notes
==================

The entries below record failures met while the logic was brought up on the
Icarus testbench (behavioural DCO, divider and detector) and in the d_cosim
build.

d_cosim ports above 32 bits
---------------------------

A wrapper with a 33-bit input and a 36-bit output was planned. Verilator lists
ports by C type before declaration order, and the ngspice Verilator shim sets
and reads bits with a shift of an int, so a 64-bit port would lose every bit
above 31. The wrapper now has byte-wide ports, declared most significant first.
All of them are of one C type, so the node lists of d_cosim read as the two
planned vectors. The build checks the port order in the generated header.

vlnggen and the -sv option
--------------------------

``ngspice vlnggen -sv ...`` printed the banner and built nothing, because
ngspice parsed -sv as its own option. The build passes ``--`` before the
script name.

Fine search misread by the restart offset
-----------------------------------------

A cold start at N = 13 ended with the fine code pinned on the wrong band. The
first feedback edge after a divider restart comes anywhere within one DCO
period, which at 3.25 GHz equals a frequency error of about 48 fine codes over
a four-cycle wait. The coarse decision at code 224 was misread, and the later
binary steps could not undo it. The steps after the first three are now
redundant (20, 16, 11, 6 and 3 codes with waits of 8, 16 and 32 cycles), so a
misread step is undone by the next ones. Steps below the resolution of a
32-cycle wait were dropped.

Band failure above the DCO range
--------------------------------

A target three times above the DCO range set no band_fail. The fine search
wraps at such errors and reads noise. The band search now counts once more at
band 0 or 31 and fails when the count is off by more than an eighth.

Loss of lock after a band step
------------------------------

During an 8% drift the band step moved the fine code by a learned step that
was off by up to 5 codes. The tracking gear took more than 32 cycles to pull
that in and raised loss_of_lock. After a band step the tracking gear now runs
with the acquisition gains until the lock rule holds again, with lock and the
output kept.

Loss of lock at the gear shift
------------------------------

Right after lock, and after a PRESET start with a divider restart, the
tracking gear sometimes ran more than 32 equal decisions while it pulled in
the phase left by the acquisition gear. Runs are not checked for 255 cycles
after a gear shift.

Cold start over 3 us
--------------------

With the learned band step added, cold starts took up to 2.99 us in the
testbench. The lock rule is now checked every 16 cycles over the last 64, the
neighbour search starts from the expected code, and a search that leaves an
outer eighth reuses its code for the band step instead of a neighbour search.
The longest cold start in the testbench is now 2.6 us.
