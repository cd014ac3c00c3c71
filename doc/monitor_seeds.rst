.. ------------------------------------------------------------------------------
.. monitor_seeds.rst    monitor over 30 mismatch seeds
.. ------------------------------------------------------------------------------

=================================
Monitor over 30 mismatch seeds
=================================

1. Runs
=======

The monitor bench was run outside CI over seeds 1 to 30 at tt and ss_hot
(``make monitor-seeds``, 2026-12-21). The figures come from the schematic
(transistors with estimated wire loads), with a threshold offset drawn for
every FinFET of the monitor from a Gaussian of 10 mV sigma. Each seed is
trimmed by the logic's own search in Icarus on the ring periods that the seed
has, and its INL is taken over +-60 ps after offset calibration against its
own LSB. A seed whose search fails, whose conversion never ends, or whose
codes leave the counter's range fails the row. The specification's limit is
1.5 LSB.

2. tt
=====

The results of each seed at tt are listed below. The run took
41 CPU minutes.

====  ======  ======  =========  ======  =======  =========  ======
Seed  trim_a  trim_b  Cal. code  LSB ps  INL LSB  Codes      Row
====  ======  ======  =========  ======  =======  =========  ======
1     25      38      75         1.853   0.34     43 to 108  meets
2     32      34      63         2.218   0.26     36 to 91   meets
3     31      33      67         2.158   0.62     40 to 95   meets
4     32      33      75         1.776   1.59     43 to 111  misses
5     27      38      76         1.891   0.27     44 to 108  meets
6     29      34      74         1.779   0.08     41 to 108  meets
7     33      30      64         2.173   0.64     37 to 92   meets
8     31      31      59         2.234   0.27     33 to 86   meets
9     35      29      70         1.975   0.61     41 to 101  meets
10    44      20      76         1.743   0.10     42 to 111  meets
11    32      32      58         2.256   0.15     31 to 84   meets
12    23      41      59         2.391   0.05     34 to 85   meets
13    33      30      64         2.122   0.18     36 to 92   meets
14    29      33      75         1.749   0.32     41 to 110  meets
15    32      33      67         2.003   0.48     37 to 97   meets
16    41      22      59         2.250   0.09     32 to 86   meets
17    31      33      70         1.987   0.58     40 to 101  meets
18    22      42      62         2.027   0.46     33 to 93   meets
19    35      28      63         2.150   0.21     35 to 91   meets
20    32      31      70         1.834   1.36     39 to 104  meets
21    33      32      68         2.072   0.17     40 to 97   meets
22    28      31      76         1.732   0.67     42 to 111  meets
23    22      42      73         1.854   0.66     42 to 106  meets
24    47      17      73         1.655   0.20     37 to 109  meets
25    37      25      72         1.872   0.38     40 to 104  meets
26    31      31      70         2.074   0.04     42 to 100  meets
27    34      30      69         2.018   0.58     40 to 99   meets
28    41      23      68         2.044   1.01     38 to 97   meets
29    39      23      76         1.797   0.58     44 to 111  meets
30    36      27      63         2.041   0.60     35 to 94   meets
====  ======  ======  =========  ======  =======  =========  ======

30 of 30 seeds calibrated. The worst INL of a calibrated seed is 1.59 LSB (seed 4). The trimmed LSB lies between 1.66 and 2.39 ps.

No seed failed its calibration. Seed 4 misses the limit of 1.5 LSB.

3. ss_hot
=========

The results of each seed at ss_hot are listed below. The run took
50 CPU minutes.

====  ======  ======  =========  ======  =======  ========  =====
Seed  trim_a  trim_b  Cal. code  LSB ps  INL LSB  Codes     Row
====  ======  ======  =========  ======  =======  ========  =====
1     25      38      62         3.341   0.22     45 to 81  meets
2     31      33      71         2.971   0.24     51 to 92  meets
3     31      33      60         3.618   0.54     44 to 77  meets
4     32      33      66         3.071   1.39     47 to 87  meets
5     26      37      75         2.885   0.31     54 to 96  meets
6     29      34      66         3.003   0.12     47 to 86  meets
7     33      32      65         3.219   0.66     47 to 84  meets
8     32      31      65         3.085   0.24     46 to 84  meets
9     35      29      62         3.380   0.52     45 to 80  meets
10    45      19      66         3.044   0.09     46 to 86  meets
11    31      32      70         2.818   0.26     49 to 91  meets
12    23      41      67         3.185   0.09     48 to 86  meets
13    34      30      72         2.853   0.14     51 to 93  meets
14    30      33      68         2.922   0.25     47 to 89  meets
15    32      34      73         2.749   0.50     52 to 95  meets
16    42      22      63         3.175   0.14     44 to 82  meets
17    31      33      61         3.470   0.50     44 to 79  meets
18    21      43      65         2.955   0.45     45 to 86  meets
19    36      28      60         3.400   0.26     42 to 78  meets
20    33      31      70         2.794   1.32     50 to 92  meets
21    32      31      70         3.095   0.12     51 to 89  meets
22    30      34      63         3.164   0.49     44 to 82  meets
23    22      42      61         3.338   0.53     43 to 79  meets
24    48      15      55         3.330   0.22     37 to 73  meets
25    38      25      65         3.112   0.32     46 to 84  meets
26    31      32      73         2.985   0.07     53 to 94  meets
27    34      30      61         3.423   0.49     44 to 79  meets
28    42      22      61         3.465   0.94     43 to 78  meets
29    41      23      61         3.358   0.43     44 to 80  meets
30    37      26      66         2.973   0.62     46 to 87  meets
====  ======  ======  =========  ======  =======  ========  =====

30 of 30 seeds calibrated. The worst INL of a calibrated seed is 1.39 LSB (seed 4). The trimmed LSB lies between 2.75 and 3.62 ps.

No seed failed its calibration. Every calibrated seed meets the limit of 1.5 LSB.
