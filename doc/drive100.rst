.. ----------------------------------------------------------------------------
.. drive100.rst   delay at 100 fF beside the kit cells
.. ----------------------------------------------------------------------------

===============
Delay at 100 fF
===============

1. Bench
========

Each drive cell of the library is compared with the sky130_fd_sc_hd cell of the same function and drive. Both are extracted by ``signoff extract`` with the same settings (Magic, coupling capacitance, no wire resistance), both drive 100 fF, and both are fed from ideal sources with a 100 ps ramp between 20 and 80 percent of the supply. A delay is taken between the 50 percent points of input and output, and the figure of a cell is the mean of its rise and fall delays. Each C-element is compared with a sky130_fd_sc_hd__maj3_2 whose output X is tied back to its input C, which makes it a C-element of A and B.

The pairs are listed below.

=============  ==================================  ====================================================
Own cell       Kit cell                            Switching edges
=============  ==================================  ====================================================
mab_inv_4      sky130_fd_sc_hd__inv_4              A rising and falling
mab_buf_8      sky130_fd_sc_hd__buf_8              A rising and falling
mab_xor2_2     sky130_fd_sc_hd__xor2_2             A and B, each rising and falling with the other at 0 and at 1
mab_c2_2       sky130_fd_sc_hd__maj3_2, X to C     A and B, each as the last input to rise and to fall
mab_c2r_2      sky130_fd_sc_hd__maj3_2, X to C     as mab_c2_2, with R tied low
=============  ==================================  ====================================================

The input capacitance of a pin is the charge that its source delivers over a switching edge, divided by the supply, averaged over the pin's edges. Where a cell has two inputs the larger one is compared. The switching energy is the charge drawn from the cell's own supply over the whole sequence, times the supply, divided by the number of output edges. Every edge is given 6 ns before the next one starts.

mab_c2r_2 is also run alone, with R switched from each state in which Q is 1, on the same ramp and load and the same time grid. The slowest fall of Q on R is compared with the mean A and B delay of the mab_c2r_2 pair, and the capacitance of R with the larger input of the fed-back maj3_2. The sequence and the rows are given in Cell sizing, section 5.5.

The deck ``benches/drive100.sp`` is written by ``make decks`` (``python3 -m mabrik.studies.drive100 deck``) from the same table of pairs and edges that the script ``python3 -m mabrik.studies.drive100 post`` uses to read its measures, and a unit test requires the committed deck to equal the generated one. Sign-off runs the deck at both corners on the extracted netlists and judges the printed ratios against the rows of the specification.

2. Results
==========

The results are given below. They come from the runs of the bench in ``signoff run signoff/mabrik.toml`` on commit 1e38c89, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), and the table was printed by ``python3 -m mabrik.studies.drive100 table`` from the logs of those runs. mab_c2r_2 has its 1.26 um reset pfet, which slows its mean A and B delay by 4.6 ps at tt against the run on commit aed632d, and every other row is unchanged from that run. Ratios are own over kit, and the area of a kit cell is that of its LEF macro.

==================================  ======  =========  =========  =========  =====  =============  ========  =========  ===========  ==========
Cell                                Corner  Rise (ps)  Fall (ps)  Mean (ps)  Ratio  Slew r/f (ps)  Cin (fF)  Cin ratio  Energy (fJ)  Area (um2)
==================================  ======  =========  =========  =========  =====  =============  ========  =========  ===========  ==========
mab_inv_4                           tt      127.7      128.0      127.9      0.688  124 / 119      11.27     1.174      173.3        7.51
mab_inv_4                           ss      155.4      177.7      166.5      0.661  157 / 174      11.13     1.185      137.5        7.51
sky130_fd_sc_hd__inv_4              tt      245.8      126.1      186.0             273 / 111      9.60                 172.7        6.26
sky130_fd_sc_hd__inv_4              ss      327.1      176.9      252.0             374 / 170      9.40                 137.0        6.26
mab_buf_8                           tt      127.7      139.8      133.7      0.721  67 / 65        8.60      1.171      227.6        20.02
mab_buf_8                           ss      173.8      183.3      178.5      0.695  88 / 95        8.50      1.182      181.1        20.02
sky130_fd_sc_hd__buf_8              tt      185.7      185.4      185.6             143 / 68       7.34                 220.8        15.01
sky130_fd_sc_hd__buf_8              ss      258.6      255.1      256.9             198 / 103      7.19                 175.6        15.01
mab_xor2_2                          tt      233.3      222.9      228.1      0.379  128 / 123      8.40      0.909      213.0        27.53
mab_xor2_2                          ss      327.8      315.0      321.4      0.363  168 / 181      8.31      0.919      169.4        27.53
sky130_fd_sc_hd__xor2_2             tt      868.0      335.5      601.7             1087 / 302     9.24                 181.8        16.27
sky130_fd_sc_hd__xor2_2             ss      1255.3     515.1      885.2             1552 / 488     9.05                 144.1        16.27
mab_c2_2                            tt      291.3      326.6      309.0      0.538  265 / 159      3.75      1.165      212.8        22.52
mab_c2_2                            ss      405.1      427.2      416.2      0.480  344 / 224      3.71      1.184      166.8        22.52
sky130_fd_sc_hd__maj3_2 (fed back)  tt      579.3      570.3      574.8             559 / 275      3.22                 190.7        11.26
sky130_fd_sc_hd__maj3_2 (fed back)  ss      867.4      866.1      866.8             770 / 419      3.13                 150.9        11.26
mab_c2r_2                           tt      325.5      342.8      334.1      0.581  269 / 162      3.78      1.173      215.3        32.53
mab_c2r_2                           ss      466.5      450.0      458.2      0.529  353 / 228      3.73      1.193      168.8        32.53
sky130_fd_sc_hd__maj3_2 (fed back)  tt      579.3      570.3      574.8             559 / 275      3.22                 190.7        11.26
sky130_fd_sc_hd__maj3_2 (fed back)  ss      867.4      866.1      866.8             770 / 419      3.13                 150.9        11.26
==================================  ======  =========  =========  =========  =====  =============  ========  =========  ===========  ==========

Every own cell is faster than its kit cell at both corners, and each input stays within 1.25 times the kit cell's. The rows of the specification and their values at the slower corner for each ratio are given below, with the two rows of the reset of mab_c2r_2 (Cell sizing, section 5.5).

=======================  =====  ======  ====================
Row                      Value  Corner  Limit (stretch goal)
=======================  =====  ======  ====================
inv_4_delay_ratio        0.688  tt      1.0 (0.8)
buf_8_delay_ratio        0.721  tt      1.0 (0.8)
xor2_2_delay_ratio       0.379  tt      1.0 (0.6)
c2_2_delay_ratio         0.538  tt      1.0 (0.6)
c2r_2_delay_ratio        0.581  tt      1.0 (0.6)
c2r_2_reset_delay_ratio  0.836  ss      1.0
inv_4_input_ratio        1.185  ss      1.25
buf_8_input_ratio        1.182  ss      1.25
xor2_2_input_ratio       0.919  ss      1.25
c2_2_input_ratio         1.184  ss      1.25
c2r_2_input_ratio        1.193  ss      1.25
c2r_2_reset_input_ratio  0.815  ss      1.25
=======================  =====  ======  ====================

The own cells are taller than the kit's, so they take 1.2 to 2.0 times the area, and mab_c2r_2, which carries its reset stage beside the C-element, 2.9 times that of maj3_2. The kit's inv_4 and xor2_2 rise slowly because their pull-ups are ``sky130_fd_pr__pfet_01v8_hvt`` devices of 1 um, and the xor2_2 pulls X up through two of them in series. The C-elements are compared with a maj3_2 whose C input loads X, so the kit side of that pair is slower than maj3_2's own Liberty by the feedback load. The energy per output edge is 1.07 to 1.41 times half of C V squared of the load. The rest is charge of the cell's own nodes and short-circuit current, which is largest in the two-stage cells.

3. Cross-check against the kit's Liberty
========================================

The kit cells of the typical run are compared with the kit's Liberty for tt (1.80 V, 25 C) at an input transition of 0.1 ns and a load of 0.1 pF, after every run of ``make check``. The Liberty uses the same thresholds (50 percent for delay, 20 and 80 percent for transitions). For the fed-back maj3_2 the load also holds the capacitance of pin C. The tolerances are given below.

==================================  ===========  ==========================================
Figure                              Tolerance    Liberty value
==================================  ===========  ==========================================
delay of every switching edge       10 percent   ``cell_rise`` or ``cell_fall`` of the arc's pin and sense
output slew of every edge           20 percent   ``rise_transition`` or ``fall_transition``
input capacitance of every pin      10 percent   ``capacitance`` of the pin
energy of sky130_fd_sc_hd__inv_4    10 percent   half of C V squared of the 100 fF load
==================================  ===========  ==========================================

The slews are held to 20 percent because the kit's transitions of buf_8 read about 15 percent above those of the extracted netlist. A factor of 2 or an exchanged rise and fall is still caught, because the rise and fall slews of these cells differ by 2 to 4 times. Unit tests plant both errors in a recorded log.

The typical run on commit aed632d passed all 49 comparisons. The edges and pins of the fed-back maj3_2 are compared twice, once for each C-element pair. The extremes of each kind are given below, as measured over the Liberty value.

======================  ======  ==========================================  ==========================================
Figure                  Count   Lowest                                      Highest
======================  ======  ==========================================  ==========================================
delay                   20      0.905, buf_8, A to X rise                   1.080, maj3_2 fed back, B to X rise
slew                    20      0.849, buf_8, A to X fall                   1.077, maj3_2 fed back, B to X rise
input capacitance       8       0.949, maj3_2, pin A                        1.078, maj3_2, pin B
energy                  1       1.066, inv_4                                1.066, inv_4
======================  ======  ==========================================  ==========================================

The maj3_2 edges read high because its feedback from X to C is not in the Liberty arc, and buf_8 reads low for a reason that was not found.
