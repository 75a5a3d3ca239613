.. ----------------------------------------------------------------------------
.. sizing.rst   device sizes of the cells and the runs that chose them
.. ----------------------------------------------------------------------------

===========
Cell sizing
===========

1. mab_c2_2
===========

mab_c2_2 is a weak-feedback Muller C-element. Two series stacks drive the state node ``qn``, which an output inverter turns into Q. A keeper inverter from Q back to ``qn`` holds the state while A and B disagree. The cell is 9 sites wide. The keeper must lose every fight against an input stack at the slow corner with mismatch, and it must still hold ``qn`` against leakage at the hottest corner. The layout source states the stack widths and the output finger counts in ``SIZES``.

1.1 Devices
-----------

The devices are listed below. Every length is 0.15 um except the keeper's, which is stated in the rule file under ``[keepers.mab_c2_2]``.

==========================  ===============================  =======  =========  =========
Device                      Type                             Fingers  W (um)     L (um)
==========================  ===============================  =======  =========  =========
input stack, A and B        ``sky130_fd_pr__nfet_01v8_lvt``  1 each   0.70       0.15
input stack, A and B        ``sky130_fd_pr__pfet_01v8``      1 each   1.66       0.15
keeper, gate Q              ``sky130_fd_pr__nfet_01v8_lvt``  1        0.42       1.0
keeper, gate Q              ``sky130_fd_pr__pfet_01v8``      1        0.42       1.0
output inverter, gate qn    ``sky130_fd_pr__nfet_01v8_lvt``  2        1.005      0.15
output inverter, gate qn    ``sky130_fd_pr__pfet_01v8``      1        3.365      0.15
==========================  ===============================  =======  =========  =========

The keeper has the least width that the lvt model accepts and the longest gate that the rule file allows, because a keeper at L = 0.15 um would need stacks about 2.8 um wide to be overpowered with 0.3 V of margin (design review, finding R10). The stacks are held narrow by the input capacitance, which may be at most 1.25 times that of the larger of maj3_2's inputs A and B. The second nfet finger of the output inverter sits in the site that the single-finger layout left spare right of Q.

1.2 Sweep
---------

The sweep is run as section 2.2 describes for every swept cell, against a sky130_fd_sc_hd__maj3_2 with X tied back to C. The points and their results at both corners are given below, from ``make sweep`` on commit 2b60276. Every point is 9 sites wide.

The columns give the stack widths, the finger counts of the output nfet and pfet, the delays at tt, and the delay and input ratios to the fed-back maj3_2 at both corners.

======  =======  =======  =======  ============  ============  ========  ========  ========  ========
Point   Wn (um)  Wp (um)  Out n/p  Rise tt (ps)  Fall tt (ps)  Delay tt  Delay ss  Input tt  Input ss
======  =======  =======  =======  ============  ============  ========  ========  ========  ========
chosen  0.7      1.66     2/1      291.3         326.6         0.538     0.480     1.165     1.184
1       1.005    2        1/1      258.6         390.8         0.565     0.506     1.422     1.444
2       1.005    1.5      1/1      256.1         458.6         0.622     0.549     1.231     1.248
3       0.84     1.66     1/1      267.0         428.6         0.605     0.539     1.226     1.245
4       0.84     1.5      1/1      265.9         456.4         0.628     0.556     1.159     1.177
5       0.75     1.75     1/1      274.7         415.0         0.600     0.538     1.220     1.240
6       0.75     1.5      1/1      273.1         455.3         0.634     0.563     1.120     1.138
7       0.7      1.4      1/1      277.3         477.7         0.657     0.581     1.062     1.078
8       0.75     1.5      2/1      284.7         353.1         0.555     0.491     1.120     1.138
9       0.75     1.5      2/2      216.6         423.2         0.557     0.495     1.120     1.138
10      0.75     1.75     2/1      286.3         315.4         0.523     0.467     1.220     1.240
11      0.84     1.66     2/1      277.5         328.1         0.527     0.467     1.226     1.245
12      0.84     1.66     2/2      207.3         389.3         0.519     0.463     1.226     1.245
13      0.84     1.5      2/1      276.5         354.2         0.549     0.483     1.159     1.177
14      0.75     1.6      2/1      285.2         335.7         0.540     0.480     1.157     1.176
======  =======  =======  =======  ============  ============  ========  ========  ========  ========

Point 1 is the cell as first drawn. With its 1.005 um and 2.0 um stacks the input ratio is 1.42, over the limit. Narrowing the stacks to 0.75 um and 1.5 um brought the ratio to 1.12 and cost 40 ps. The fall of Q was then the slow edge, because a single 1.005 um nfet discharges the load, and a second nfet finger took 100 ps off it. A second pfet finger speeds the rise by as much as it slows the fall, through the gate load on ``qn``. The chosen stacks of 0.70 um and 1.66 um balance the two stack edges inside an input ratio of 1.2 at both corners. Points 10 to 12 are up to 0.02 faster, but their input ratios of 1.22 to 1.25 leave almost nothing to the limit.

1.3 Keeper fight
----------------

The fight is simulated on the netlist that ``signoff extract`` writes. The loop is broken at Q by a source that holds the old output, both inputs switch to the new state, and ``qn`` settles where the stack and the keeper balance. The margin is the distance of that level past half the supply, in the direction of the new state. Thirty instances in one deck each draw their own mismatch from the ``ss_mm`` models, with the seed fixed at 1.

The results at ss (1.60 V, 100 C) are given below. They were printed by ``make sizing`` on commit ace4d64.

=========================================  ===========
Figure                                     Value
=========================================  ===========
least margin of 30 samples                 583.2 mV
direction of the least margin              ``qn`` pulled up by the pfet stack
nominal margin, pulled down                776.1 mV
nominal margin, pulled up                  595.4 mV
target margin                              300 mV
=========================================  ===========

The pull-up is the weaker side, because the pfet stack fights an lvt keeper nfet. The margin is about twice the target, so the keeper could be stronger, but a stronger keeper only slows the cell. Holding is judged separately by the bench ``celement``.

The nominal pull-down level was compared with a second simulation. The keeper pfet alone, with its gate and drain at the far rail, carries a current, and the nfet stack alone has an on resistance at 20 mV. Their product gives 23.84 mV, against 23.88 mV in the fight. A unit test repeats this comparison within 10 percent.

1.4 Holding
-----------

The bench ``celement`` holds mab_c2_2 for 100 us in each of the four disagreeing input states and switches it between them. The figures below come from ``signoff run signoff/mabrik.toml`` on commit ace4d64, with 30 mismatch samples at each corner. The slow-corner rows are the project's own repeats of the two locked rows.

==================  ========  ======================  ===========
Row                 Corner    Largest of 30 samples   Limit
==================  ========  ======================  ===========
c2_hold_droop       tt        1.81 mV                 160 mV
c2_state_errors     tt        0                       0
c2_hold_droop_ss    ss        2.73 mV                 160 mV
c2_state_errors_ss  ss        0                       0
==================  ========  ======================  ===========

The droop is almost entirely the kick of an input edge through the gate capacitance. With the keeper removed (fault ``keeper_removed``), the droop at tt reached 1780 mV in the same run.

2. mab_inv_4
============

mab_inv_4 is an inverter of two fingers, each of full height, in 3 sites. Its layout source states the chosen sizes in ``SIZES`` (finger count, nfet and pfet width) and the points tried in ``SWEEP``. A narrower device is trimmed on its rail side, so the gate band, the input pin and the drain columns stay in place.

2.1 Devices
-----------

The devices are listed below.

==========================  ===============================  =======  =========  =========
Device                      Type                             Fingers  W (um)     L (um)
==========================  ===============================  =======  =========  =========
pull-down, gate A           ``sky130_fd_pr__nfet_01v8_lvt``  2        1.005      0.15
pull-up, gate A             ``sky130_fd_pr__pfet_01v8``      2        3.365      0.15
==========================  ===============================  =======  =========  =========

2.2 Sweep
---------

Every point is built under the cell's own name in a folder of its own, and Magic extracts it with the settings of ``signoff extract`` (LVS netlist, no resistance, every coupling capacitance kept). A unit test requires the netlist of the chosen point to equal the one that ``signoff extract`` writes, device by device and capacitance by capacitance. The kit cell is extracted by ``signoff extract`` itself.

Each netlist is run in the deck of its pair in the bench ``drive100``, beside the kit cell, so the edges, the 100 fF load, the 100 ps ramp and the measures are those of the bench (Delay at 100 fF, section 1). The same deck is run at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), with up to two simulations at a time. A unit test requires the sweep's run of the chosen mab_inv_4 to give the figures of the bench's recorded run within 1 percent.

The specification limits below apply at both corners.

========================================  ======================
Ratio to the kit cell                     Limit
========================================  ======================
mean delay                                1.0 (stretch goal 0.8)
largest input capacitance                 1.25
========================================  ======================

The points are listed below beside sky130_fd_sc_hd__inv_4. A kit site is 0.46 um by 2.72 um, half the height of ``unitmab``, so the area is given as well.

======  =======  =======  ========  =====  ==========
Point   Fingers  Wn (um)  Wp (um)   Sites  Area (um2)
======  =======  =======  ========  =====  ==========
chosen  2        1.005    3.365     3      7.51
1       1        1.005    3.365     3      7.51
2       3        1.005    3.365     4      10.01
3       4        1.005    3.365     5      12.51
4       2        0.905    3.030     3      7.51
5       2        0.805    2.695     3      7.51
6       2        1.005    2.695     3      7.51
7       3        0.805    2.695     4      10.01
8       3        0.670    2.245     4      10.01
kit     4        0.65     1.00 hvt  5      6.26
======  =======  =======  ========  =====  ==========

The results at tt are given below. They were printed by ``make sweep`` on commit 2b60276, as were all figures of sections 2 to 4.

========  =========  =========  =========  ==============  ==============  ========  ===========  ===========
Point     Mean (ps)  Rise (ps)  Fall (ps)  Slew rise (ps)  Slew fall (ps)  Cin (fF)  Delay ratio  Input ratio
========  =========  =========  =========  ==============  ==============  ========  ===========  ===========
chosen    127.9      127.7      128.0      123.6           118.9           11.27     0.688        1.174
1         212.9      209.3      216.5      242.8           233.6           5.73      1.145        0.596
2         100.5      101.5      99.4       87.9            84.5            16.83     0.540        1.753
3         86.0       87.7       84.3       70.5            67.8            22.37     0.463        2.330
4         137.7      137.2      138.2      137.4           131.6           10.18     0.740        1.060
5         149.6      148.4      150.9      153.8           147.8           9.10      0.805        0.948
6         137.9      148.8      126.9      154.1           118.4           9.73      0.741        1.013
7         115.0      115.2      114.9      106.7           102.5           13.57     0.618        1.414
8         129.6      128.6      130.7      125.6           121.9           11.39     0.697        1.187
kit       186.0      245.8      126.1      273.1           110.6           9.60      1.000        1.000
========  =========  =========  =========  ==============  ==============  ========  ===========  ===========

The results at ss are given below.

========  =========  =========  =========  ==============  ==============  ========  ===========  ===========
Point     Mean (ps)  Rise (ps)  Fall (ps)  Slew rise (ps)  Slew fall (ps)  Cin (fF)  Delay ratio  Input ratio
========  =========  =========  =========  ==============  ==============  ========  ===========  ===========
chosen    166.5      155.4      177.7      157.4           174.4           11.13     0.661        1.185
1         283.7      260.8      306.7      310.8           345.0           5.66      1.126        0.602
2         128.8      121.5      136.1      109.1           119.8           16.62     0.511        1.769
3         108.7      103.5      113.9      85.1            91.9            22.09     0.431        2.352
4         180.2      167.0      193.4      175.1           195.2           10.06     0.715        1.071
5         197.5      181.2      213.8      196.0           222.3           8.99      0.784        0.957
6         178.9      181.9      176.0      196.4           173.5           9.60      0.710        1.022
7         149.6      138.7      160.5      134.1           151.7           13.41     0.594        1.427
8         171.3      155.8      186.8      159.4           186.2           11.25     0.680        1.198
kit       252.0      327.1      176.9      373.8           169.7           9.39      1.000        1.000
========  =========  =========  =========  ==============  ==============  ========  ===========  ===========

2.3 Choice
----------

The chosen point is the fastest one that keeps its input within the limit at both corners. Its mean delay is 0.688 times the kit cell's at tt and 0.661 at ss, inside the stretch goal. Its input ratio of 1.185 at ss leaves room for only 5.5 percent more input capacitance, so the cell cannot grow.

A third full finger (point 2) would save 27 ps at tt but raise the input ratio to 1.75 and more. Three fingers trimmed to about the chosen gate area (point 8) draw slightly more input charge, are 2 ps slower at tt and 5 ps slower at ss, and take one more site. Trimming both devices (points 4 and 5) or the pfet alone (point 6) lowers the input capacitance by 10 to 19 percent and costs 8 to 17 percent of speed at tt. Point 6 also splits rise and fall by 22 ps at tt. None of these is needed while the chosen point meets its limit, so two full fingers are kept.

2.4 Cross-check against the kit's Liberty
-----------------------------------------

The deck's figures for the kit cells are compared with the kit's Liberty in every run of ``make check`` (Delay at 100 fF, section 3). For sky130_fd_sc_hd__inv_4 at tt the rise and fall delays read 245.8 ps and 126.1 ps against 243.3 ps and 130.9 ps, and the input capacitance 9.60 fF against 9.00 fF. The unequal edges land on the right sides within 4 percent, so a swapped edge or a factor of 2 in the deck would be caught, and a unit test holds the two inverter delays within 5 percent.

3. mab_buf_8
============

mab_buf_8 is a two-stage buffer in 8 sites. A first stage of two trimmed fingers drives a second stage of four full fingers, and each stage has its own diffusion. Its layout source states the finger count of each stage and the widths of the first stage in ``SIZES``. The second stage keeps devices of full height, because more fingers widen it.

3.1 Devices
-----------

The devices are listed below.

==========================  ===============================  =======  =========  =========
Device                      Type                             Fingers  W (um)     L (um)
==========================  ===============================  =======  =========  =========
first stage, gate A         ``sky130_fd_pr__nfet_01v8_lvt``  2        0.755      0.15
first stage, gate A         ``sky130_fd_pr__pfet_01v8``      2        2.525      0.15
second stage, gate mid      ``sky130_fd_pr__nfet_01v8_lvt``  4        1.005      0.15
second stage, gate mid      ``sky130_fd_pr__pfet_01v8``      4        3.365      0.15
==========================  ===============================  =======  =========  =========

3.2 Sweep
---------

The sweep is run as described in section 2.2, against sky130_fd_sc_hd__buf_8. Every point of the layout source states all four sizes, so that a point keeps its meaning when the chosen sizes move. The points are listed below.

======  =============  ==============  ===============  ===============  =====  ==========
Point   First fingers  Second fingers  First Wn (um)    First Wp (um)    Sites  Area (um2)
======  =============  ==============  ===============  ===============  =====  ==========
chosen  2              4               0.755            2.525            8      20.02
1       1              4               1.005            3.365            7      17.52
2       1              3               1.005            3.365            7      17.52
3       1              5               1.005            3.365            9      22.52
4       1              6               1.005            3.365            9      22.52
5       2              4               1.005            3.365            8      20.02
6       2              5               1.005            3.365            10     25.02
7       1              4               0.705            2.360            7      17.52
8       2              4               0.705            2.360            8      20.02
9       2              5               0.755            2.525            10     25.02
kit     3              8               0.65, 1.00 hvt   0.65, 1.00 hvt   12     15.01
======  =============  ==============  ===============  ===============  =====  ==========

The kit cell's devices are 0.65 um nfets and 1.00 um ``sky130_fd_pr__pfet_01v8_hvt`` pfets in both stages. The results at tt are given below.

========  =========  =========  =========  ==============  ==============  ========  ===========  ===========
Point     Mean (ps)  Rise (ps)  Fall (ps)  Slew rise (ps)  Slew fall (ps)  Cin (fF)  Delay ratio  Input ratio
========  =========  =========  =========  ==============  ==============  ========  ===========  ===========
chosen    133.7      127.7      139.8      66.9            64.8            8.60      0.721        1.171
1         154.7      148.8      160.5      69.8            67.8            5.75      0.833        0.783
2         155.7      148.9      162.5      87.2            84.4            5.75      0.839        0.783
3         159.2      153.9      164.5      62.1            60.1            5.75      0.858        0.783
4         165.0      160.2      169.8      57.7            55.5            5.75      0.889        0.783
5         122.8      116.0      129.6      65.8            63.6            11.32     0.662        1.542
6         122.3      116.2      128.5      55.7            54.0            11.32     0.659        1.542
7         178.9      174.1      183.8      74.7            72.2            4.13      0.964        0.562
8         136.7      130.9      142.6      67.3            65.1            8.08      0.737        1.100
9         135.0      129.5      140.5      57.6            55.8            8.60      0.728        1.171
kit       185.6      185.7      185.4      143.5           68.5            7.34      1.000        1.000
========  =========  =========  =========  ==============  ==============  ========  ===========  ===========

The results at ss are given below.

========  =========  =========  =========  ==============  ==============  ========  ===========  ===========
Point     Mean (ps)  Rise (ps)  Fall (ps)  Slew rise (ps)  Slew fall (ps)  Cin (fF)  Delay ratio  Input ratio
========  =========  =========  =========  ==============  ==============  ========  ===========  ===========
chosen    178.5      173.8      183.3      88.0            94.8            8.50      0.695        1.182
1         206.9      202.4      211.5      93.0            98.4            5.68      0.806        0.790
2         208.4      201.0      215.8      114.0           124.0           5.68      0.811        0.790
3         213.4      210.4      216.4      84.2            86.3            5.68      0.831        0.790
4         221.5      219.6      223.4      79.1            78.6            5.68      0.862        0.790
5         163.7      156.7      170.6      85.6            93.4            11.18     0.637        1.556
6         162.3      157.0      167.6      73.3            78.8            11.18     0.632        1.555
7         242.6      242.5      242.7      101.9           103.6           4.08      0.944        0.567
8         182.9      178.9      186.9      88.9            95.2            7.98      0.712        1.109
9         180.1      177.2      183.1      77.1            81.0            8.50      0.701        1.182
kit       256.9      258.6      255.1      197.9           103.2           7.19      1.000        1.000
========  =========  =========  =========  ==============  ==============  ========  ===========  ===========

3.3 Choice
----------

The first stage sets the speed of the cell. Three to six second-stage fingers change the mean delay by no more than 15 ps at either corner, and four is the fastest. A single full first finger (point 1) meets the delay limit with ratios of 0.833 at tt and 0.806 at ss but misses the stretch goal of 0.8 at both corners. Two full first fingers (point 5) save another 11 ps, but their input ratio of 1.54 is over the limit.

The chosen point trims the two first-stage fingers to 0.755 um and 2.525 um. Its delay ratio is 0.721 at tt and 0.695 at ss, inside the stretch goal, and its input ratio is 1.17 and 1.18. It costs one site over point 1. Trimming further (point 8) saves 6 percent of input charge for 3 ps at tt, and a fifth second-stage finger (point 9) gains nothing for two more sites.

For the kit cell, the sweep reads 185.7 ps rise and 185.4 ps fall at tt, against 205.2 ps and 195.3 ps in the kit's Liberty at the same point. The difference of up to 10 percent is larger than for the inverter, and its cause was not found.

4. mab_xor2_2
=============

mab_xor2_2 is the merger, in 11 sites. A NAND2 of A and B drives ``nd``, an OAI21 forms the XNOR ``y`` = !((A + B) nd), and an output inverter of two full fingers drives X. The cell has no input inverters, so each input sees the gates of the NAND2 and the OAI21 only. Its layout source states the widths of both gates and the output finger count in ``SIZES``.

4.1 Devices
-----------

The devices are listed below. Every length is 0.15 um.

==========================  ===============================  =======  =========
Device                      Type                             Fingers  W (um)
==========================  ===============================  =======  =========
NAND2, series, A and B      ``sky130_fd_pr__nfet_01v8_lvt``  1 each   1.005
NAND2, parallel, A and B    ``sky130_fd_pr__pfet_01v8``      1 each   1.5
OAI21, A, B and nd          ``sky130_fd_pr__nfet_01v8_lvt``  1 each   1.005
OAI21, A, B and nd          ``sky130_fd_pr__pfet_01v8``      1 each   3.365
output inverter, gate y     ``sky130_fd_pr__nfet_01v8_lvt``  2        1.005
output inverter, gate y     ``sky130_fd_pr__pfet_01v8``      2        3.365
==========================  ===============================  =======  =========

4.2 Sweep
---------

The sweep is run as described in section 2.2, against sky130_fd_sc_hd__xor2_2, over four arcs: A switching with B at 0 and at 1, and B switching with A at 0 and at 1. The points are listed below.

======  ==============  ==============  =============  =============  ===========  =====
Point   NAND2 Wn (um)   NAND2 Wp (um)   OAI21 Wn (um)  OAI21 Wp (um)  Out fingers  Sites
======  ==============  ==============  =============  =============  ===========  =====
chosen  1.005           1.5             1.005          3.365          2            11
1       1.005           1.5             1.005          3.365          3            13
2       1.005           1.0             1.005          3.365          2            11
3       1.005           2.0             1.005          3.365          2            11
4       1.005           1.5             1.005          2.5            2            11
5       0.75            1.5             0.75           3.365          2            11
6       1.005           1.0             1.005          2.5            2            11
kit                                                                                13
======  ==============  ==============  =============  =============  ===========  =====

The results at both corners are given below. The input capacitance is that of the larger pin.

========  ======  =========  =========  =========  ========  ===========  ===========
Point     Corner  Mean (ps)  Rise (ps)  Fall (ps)  Cin (fF)  Delay ratio  Input ratio
========  ======  =========  =========  =========  ========  ===========  ===========
chosen    tt      228.1      233.3      222.9      8.40      0.379        0.909
1         tt      221.3      228.5      214.1      8.40      0.368        0.909
2         tt      233.9      246.2      221.6      7.84      0.389        0.849
3         tt      225.5      226.8      224.2      8.95      0.375        0.969
4         tt      231.8      223.6      240.0      7.46      0.385        0.807
5         tt      242.6      258.7      226.5      7.84      0.403        0.848
6         tt      236.8      234.9      238.7      6.90      0.393        0.747
kit       tt      601.7      868.0      335.5      9.24      1.000        1.000
chosen    ss      321.4      327.8      315.0      8.31      0.363        0.919
1         ss      313.5      326.2      300.9      8.31      0.354        0.919
2         ss      329.4      345.8      313.1      7.76      0.372        0.858
3         ss      317.9      318.9      316.9      8.86      0.359        0.980
4         ss      325.4      312.6      338.2      7.38      0.368        0.815
5         ss      347.4      373.4      321.4      7.77      0.392        0.859
6         ss      332.3      328.3      336.3      6.83      0.375        0.754
kit       ss      885.2      1255.3     515.1      9.05      1.000        1.000
========  ======  =========  =========  =========  ========  ===========  ===========

4.3 Choice
----------

The output stage sets most of the delay, so the sizes of the two gates change the mean delay of the chosen point by at most 6.4 percent at tt and 8.1 percent at ss. A third output finger (point 1) is 3 percent faster for two more sites and was not taken. Narrower gate pfets (point 6) cut the input capacitance by 18 percent for 4 percent of speed, which is the choice to take if a later cell needs a lighter merger input. The chosen point is 0.38 times the kit cell's delay at tt and 0.36 at ss, inside the stretch goal of 0.6, with an input ratio under 1.0.

The kit's xor2_2 rises slowly (868 ps at tt) because its output gate pulls X up through two series levels of 1 um ``sky130_fd_pr__pfet_01v8_hvt`` devices, as its extracted netlist shows, where the own cell drives X from an inverter.

5. mab_c2r_2
============

mab_c2r_2 is the resettable C-element. It holds the stacks, keeper and output inverter of mab_c2_2 on the same tracks, with a reset stage in the 4 sites to their left, and is 13 sites wide. An inverter of R drives ``rb`` into two devices with one gate: a series nfet at the ground end of the nfet stack, and a pfet from VPWR to ``qn``. While R = 1 the series nfet cuts the nfet stack and the pfet sets ``qn`` high, so Q falls through the output inverter and the cell leaves reset with Q at 0 in every input state. The keeper is driven from Q and pulls ``qn`` the same way as the reset pfet, so no state of reset sets a device against an input stack. Released with A = B = 1, the stack pulls ``qn`` low and Q rises, as the statetable gives.

The cell was first drawn in 9 sites with a NOR2 of ``qn`` and R as its output and no series nfet. With A = B = R = 1 its keeper pulled ``qn`` up against the nfet stack and drew 11.6 uA at tt (design review, finding S3). The two other repairs that the design review worked through were ruled out before this one was drawn (findings T1 and T2).

5.1 Devices
-----------

The devices are listed below. The layout source states the widths in ``SIZES``, and the keeper is stated in the rule file under ``[keepers.mab_c2r_2]``.

==========================  ===============================  =======  =========  =========
Device                      Type                             Fingers  W (um)     L (um)
==========================  ===============================  =======  =========  =========
R inverter, gate R          ``sky130_fd_pr__nfet_01v8_lvt``  1        0.84       0.15
R inverter, gate R          ``sky130_fd_pr__pfet_01v8``      1        0.42       0.15
series nfet, gate rb        ``sky130_fd_pr__nfet_01v8_lvt``  1        1.005      0.15
reset pfet, gate rb         ``sky130_fd_pr__pfet_01v8``      1        1.26       0.15
input stack, A and B        ``sky130_fd_pr__nfet_01v8_lvt``  1 each   0.70       0.15
input stack, A and B        ``sky130_fd_pr__pfet_01v8``      1 each   1.66       0.15
keeper, gate Q              ``sky130_fd_pr__nfet_01v8_lvt``  1        0.42       1.0
keeper, gate Q              ``sky130_fd_pr__pfet_01v8``      1        0.42       1.0
output inverter, gate qn    ``sky130_fd_pr__nfet_01v8_lvt``  2        1.005      0.15
output inverter, gate qn    ``sky130_fd_pr__pfet_01v8``      1        3.365      0.15
==========================  ===============================  =======  =========  =========

The reset pfet drains into ``qn`` at the top of the row, and ``qn`` reaches the state column over met1 on track 13, the last free track. The reset pfet and the nfet of the R inverter are sized for the fall of Q when R rises (section 5.5). The pfet of the R inverter keeps the least width, because it only releases the cell.

5.2 Sweep
---------

The sweep of section 2.2 was run on mab_c2r_2 with R held at 0, against the same fed-back maj3_2 as mab_c2_2. The rows c2r_2_delay_ratio (at most 1.0) and c2r_2_input_ratio (at most 1.25) are the project's own, beside those of mab_c2_2. The points of the stacks and their results are given below, from ``python3 -m mabrik sweep mab_c2r_2`` on commit ae0eff9. The points of the reset stage are given in section 5.5. Every point is 13 sites wide.

The columns give the widths of the stack nfets, the stack pfets and the series nfet, the delays at tt, and the delay and input ratios to the fed-back maj3_2 at both corners.

======  ========  ========  =========  ============  ============  ========  ========  ========  ========
Point   Wn (um)   Wp (um)   Wser (um)  Rise tt (ps)  Fall tt (ps)  Delay tt  Delay ss  Input tt  Input ss
======  ========  ========  =========  ============  ============  ========  ========  ========  ========
chosen  0.70      1.66      1.005      325.5         342.8         0.581     0.529     1.173     1.193
1       1.005     2.0       1.005      298.4         300.5         0.521     0.471     1.426     1.448
2       0.70      1.66      0.70       338.9         342.8         0.593     0.544     1.173     1.193
3       0.84      1.66      0.84       317.0         344.3         0.575     0.521     1.234     1.254
4       0.84      1.5       1.005      310.0         373.2         0.594     0.533     1.178     1.196
======  ========  ========  =========  ============  ============  ========  ========  ========  ========

The stacks of mab_c2_2 keep the input ratio at 1.19 at ss, and reset needs no other sizes. The stacks as first drawn (point 1) are about 0.06 faster, but their input ratio of 1.45 is over the limit, as is that of point 3. Point 1 keeps the reset stage as first drawn, with a reset pfet of 0.42 um, because the 2.0 um stack pfets leave room for a reset pfet of at most 1.095 um. A series nfet of the stack's width (point 2) slows the rise of Q by 13 ps at tt and 26 ps at ss, so the series nfet takes the full nfet height, for which the reset stage has room. Narrower pfets (point 4) slow the fall of Q by 30 ps at tt.

5.3 Keeper fight
----------------

The keeper fight of section 1.3 is run with R held at 0, so the series nfet is on. The results at ss, from ``make sizing`` on commit 1a3c477, are given below.

=========================================  ===========
Figure                                     Value
=========================================  ===========
least margin of 30 samples                 588.5 mV
direction of the least margin              ``qn`` pulled up by the pfet stack
nominal margin, pulled down                768.2 mV
nominal margin, pulled up                  595.4 mV
state node low, fight and I times R        31.77 mV and 31.59 mV
target margin                              300 mV
=========================================  ===========

The hand estimate of the low level takes every nfet on the path from ``qn`` to VGND, the series nfet included. With the reset pfet of 0.42 um, the same command on commit f8e2a7b gave a least margin of 586.2 mV and the same nominal margins.

5.4 Reset and holding
---------------------

The bench ``c2r_reset`` holds R at 1 in each of the four states of A and B, one cell each, and prints each cell's supply current at its operating point. The project's row c2r_2_reset_current bounds the largest of the four at 10 nA. The cell as first drawn gave 11630 nA at tt and 6384 nA at ss with A = B = 1. The figures below come from ``signoff run signoff/mabrik.toml --only drc,lvs,lef,abutment,pex,spec`` on commit 1a3c477, with the reset pfet of 1.26 um. With the reset pfet of 0.42 um, ``signoff run signoff/mabrik.toml`` on commit 8c3485b gave the same figures to the digits shown.

=========  ===========  ===========  ===========
A and B    tt (nA)      ss (nA)      Limit (nA)
=========  ===========  ===========  ===========
0 0        0.455        2.373        10
0 1        0.459        2.380        10
1 0        0.456        2.376        10
1 1        0.463        2.398        10
=========  ===========  ===========  ===========

The leakage states of mab_c2r_2 with the reset pfet of 0.42 um were at most 0.83 nW at tt and 3.84 nW at ss, against 20934 nW at tt for the cell as first drawn. A unit test holds them under 10 nW and 50 nW. With the reset pfet of 1.26 um, the Liberty files of commit 1e38c89 give at most 1.19 nW at tt and 5.95 nW at ss, both in the state ``!A&B&!R&Q``.

The bench ``celement`` runs mab_c2r_2 in the same deck as mab_c2_2. Reset is asserted at every input state and released at each. It is asserted three times with Q at 1: with the inputs disagreeing both ways, and with both inputs high, one of which falls before the release. The cell then holds each disagreeing state for 100 us. The figures are given below, from the same run, with 30 mismatch samples at each corner.

===================  ========  ======================  ===========
Row                  Corner    Largest of 30 samples   Limit
===================  ========  ======================  ===========
c2r_hold_droop       tt        4.34 mV                 160 mV
c2r_state_errors     tt        0                       0
c2r_hold_droop_ss    ss        4.77 mV                 160 mV
c2r_state_errors_ss  ss        0                       0
===================  ========  ======================  ===========

The largest droop of mab_c2r_2 is read at the first instant of the hold that follows a release. Through the reset phase before it, Q alternates about 0 V from one 20 ns time step to the next, which is the ringing of ngspice's trapezoidal integration. With the reset pfet of 0.42 um the rows read 23.44 mV at tt and 18.46 mV at ss (``signoff run signoff/mabrik.toml --only spec`` on commit 900817c), and Q alternated by about 20 mV. The same deck at tt without mismatch gave 2.13 mV with the default integration and 1.90 mV with Gear integration (``method=gear``), in a run made by hand that is not part of the repository. With the reset pfet of 1.26 um, Q stays within 6.6 mV of 0 V at tt after the first microsecond of each reset phase, read by hand from the waveforms of the run on commit 1a3c477.

5.5 Reset delay
---------------

R rising forces Q to 0 from every state. The inverter of R pulls ``rb`` low, the reset pfet pulls ``qn`` up against the keeper nfet, which Q holds on, and Q falls through the output inverter. With A = B = 1 the reset pfet also fights the nfet stack until the series nfet turns off, so that state is the slowest at every point of the sweep below. R falling releases the cell. The pfet of the R inverter raises ``rb``, the reset pfet turns off, and with A = B = 1 the stack pulls ``qn`` low, so Q rises.

The bench ``drive100`` runs mab_c2r_2 alone beside its pairs, with the same 100 ps ramp and 100 fF load. The function source sets Q to 1 with A = B = 1, and Q holds 1 after B falls and after A falls. R rises from each of these three states. Between them it falls twice, with A = B = 1, where Q rises, and with A = 1 and B = 0, where Q holds 0. The output level is read 0.1 ns before every edge and before the end of the run, and a level more than 10 percent of the supply from the one that the statetable gives stops the bench. The capacitance of R is its charge over the supply, averaged over its rising and its falling edges apart, because R rises three times and falls twice. The project's own rows on these figures are listed below.

=========================  ==================================================================  =======
Row                        Figure                                                              Limit
=========================  ==================================================================  =======
c2r_2_reset_delay_ratio    slowest fall of Q on R over the mean A and B delay of the cell      1.0
c2r_2_reset_input_ratio    capacitance of R over the larger of maj3_2's inputs A and B         1.25
=========================  ==================================================================  =======

The sweep runs the same reset instance with every point of section 5.2 and of the reset stage. The points of the reset stage are given below. They keep the stacks and the series nfet of the chosen point, and point 11 of the layout source is the chosen point. A reset pfet of 1.5 um cannot be drawn, because it reaches down to the stack pfets, and a unit test holds the widest reset pfet that keeps its spacing at 1.435 um.

======  ===============  =======================  =======================
Point   Reset pfet (um)  R inverter nfet (um)     R inverter pfet (um)
======  ===============  =======================  =======================
chosen  1.26             0.84                     0.42
5       0.42             0.42                     0.42
6       0.84             0.42                     0.42
7       0.84             0.84                     0.42
8       1.0              0.42                     0.42
9       1.0              0.84                     0.42
10      1.26             0.42                     0.42
12      1.26             0.84                     0.84
13      1.435            0.42                     0.42
14      1.435            0.84                     0.42
======  ===============  =======================  =======================

The results at tt are given below, from ``python3 -m mabrik sweep mab_c2r_2`` on commit ae0eff9, as are those at ss. The fall is the slowest of the three states, which was A = B = 1 at every point. The mean is that of the A and B delays of the same point, and the input ratio is that of R.

======  =========  =========  =========  ===========  ========  ===========
Point   Fall (ps)  Rise (ps)  Mean (ps)  Delay ratio  R (fF)    Input ratio
======  =========  =========  =========  ===========  ========  ===========
chosen  276.9      432.2      334.1      0.829        2.60      0.807
5       887.1      405.0      329.5      2.693        2.02      0.628
6       383.5      415.5      331.6      1.157        2.02      0.626
7       359.5      421.8      331.6      1.084        2.61      0.809
8       344.6      419.4      332.4      1.037        2.01      0.625
9       320.2      425.6      332.4      0.963        2.60      0.808
10      302.0      426.0      334.1      0.904        2.01      0.624
12      278.7      390.0      334.1      0.834        3.04      0.945
13      284.7      430.7      335.5      0.849        2.01      0.623
14      259.1      436.9      335.5      0.772        2.60      0.806
======  =========  =========  =========  ===========  ========  ===========

The results at ss are given below.

======  =========  =========  =========  ===========  ========  ===========
Point   Fall (ps)  Rise (ps)  Mean (ps)  Delay ratio  R (fF)    Input ratio
======  =========  =========  =========  ===========  ========  ===========
chosen  383.2      618.7      458.2      0.836        2.55      0.815
5       1123.8     575.1      450.6      2.494        1.99      0.635
6       521.7      592.1      454.1      1.149        1.98      0.633
7       487.9      602.0      454.1      1.075        2.56      0.817
8       470.4      598.3      455.4      1.033        1.98      0.632
9       435.8      608.2      455.4      0.957        2.55      0.816
10      419.2      608.8      458.2      0.915        1.98      0.631
12      385.4      551.0      458.2      0.841        3.00      0.959
13      398.2      616.1      460.4      0.865        1.97      0.630
14      361.3      626.0      460.4      0.785        2.55      0.814
======  =========  =========  =========  ===========  ========  ===========

The reset stage as first drawn (point 5) takes 2.7 times the mean A and B delay at tt. A reset pfet of 1.0 um needs the 0.84 um inverter nfet to meet the row, and then by about 4 percent only (point 9). The sweep names point 9 as the fastest within every limit, because its mean A and B delay is 1.7 ps below the chosen point's at tt. At each width of the reset pfet the 0.84 um inverter nfet saves 24 to 26 ps at tt and 34 to 37 ps at ss, because it discharges the gates of the reset pfet and the series nfet on ``rb``. The chosen reset pfet of 1.26 um with that nfet meets the row with ratios of 0.829 at tt and 0.836 at ss, and R's input ratio of 0.81 leaves 35 percent of its limit. The widest reset pfet (point 14) is about 0.05 faster, but it slows A and B by another 1.4 ps at tt and 2.2 ps at ss, and no wider device can be drawn. A 0.84 um inverter pfet (point 12) speeds the release by 42 ps at tt and 68 ps at ss and does not speed the fall. It adds 0.45 fF to R, and no row bounds the release, so the pfet keeps 0.42 um.

The wider reset pfet adds its drain to ``qn``. Against the reset stage as first drawn, the mean A and B delay grows by 4.6 ps (1.4 percent) at tt and 7.6 ps (1.7 percent) at ss, c2r_2_delay_ratio reads 0.581 and 0.529, inside its stretch goal of 0.6, and the release of Q is 27 ps slower at tt and 44 ps slower at ss.

The rows before and after the change are given below. Both runs are ``signoff run signoff/mabrik.toml`` with ``--only spec`` on commit 900817c (reset pfet 0.42 um) and with ``--only drc,lvs,lef,abutment,pex,spec`` on commit 1a3c477 (reset pfet 1.26 um). The delay ratio of R is printed by ``python3 -m mabrik.studies.drive100 post`` as ``c2r_2_reset_ratio``, and the input ratio as ``c2r_2_reset_cin_ratio``.

=========================  ======  ==============  ==============  =======
Row                        Corner  0.42 um pfet    1.26 um pfet    Limit
=========================  ======  ==============  ==============  =======
c2r_2_reset_delay_ratio    tt      2.693           0.829           1.0
c2r_2_reset_delay_ratio    ss      2.494           0.836           1.0
c2r_2_reset_input_ratio    tt      0.628           0.807           1.25
c2r_2_reset_input_ratio    ss      0.635           0.815           1.25
c2r_2_delay_ratio          tt      0.573           0.581           1.0
c2r_2_delay_ratio          ss      0.520           0.529           1.0
=========================  ======  ==============  ==============  =======

The raw figures of the same runs are given below.

====================================  ======  ==============  ==============
Figure                                Corner  0.42 um pfet    1.26 um pfet
====================================  ======  ==============  ==============
fall of Q on R, A = B = 1 (ps)        tt      887.1           276.9
fall of Q on R, A = 1, B = 0 (ps)     tt      797.8           267.7
fall of Q on R, A = 0, B = 1 (ps)     tt      820.1           263.8
rise of Q on R, A = B = 1 (ps)        tt      405.0           432.2
capacitance of R (fF)                 tt      2.02            2.60
fall of Q on R, A = B = 1 (ps)        ss      1123.7          383.2
fall of Q on R, A = 1, B = 0 (ps)     ss      1047.4          376.5
fall of Q on R, A = 0, B = 1 (ps)     ss      1038.1          366.6
rise of Q on R, A = B = 1 (ps)        ss      575.1           618.7
capacitance of R (fF)                 ss      1.99            2.55
====================================  ======  ==============  ==============
