.. ----------------------------------------------------------------------------
.. sizing.rst   device sizes of the cells and the runs that chose them
.. ----------------------------------------------------------------------------

===========
Cell sizing
===========

1. mab_c2_2
===========

mab_c2_2 is a weak-feedback Muller C-element. Two series stacks drive the state node ``qn``, which an output inverter turns into Q. A keeper inverter from Q back to ``qn`` holds the state while A and B disagree. The cell is 9 sites wide. The keeper must lose every fight against an input stack at the slow corner with mismatch, and it must still hold ``qn`` against leakage at the hottest corner.

1.1 Devices
-----------

The devices are listed below. Every length is 0.15 um except the keeper's, which is stated in the rule file under ``[keepers.mab_c2_2]``.

==========================  ===============================  =========  =========
Device                      Type                             W (um)     L (um)
==========================  ===============================  =========  =========
input stack, A and B        ``sky130_fd_pr__nfet_01v8_lvt``  1.005      0.15
input stack, A and B        ``sky130_fd_pr__pfet_01v8``      2.000      0.15
keeper, gate Q              ``sky130_fd_pr__nfet_01v8_lvt``  0.42       1.0
keeper, gate Q              ``sky130_fd_pr__pfet_01v8``      0.42       1.0
output inverter, gate qn    ``sky130_fd_pr__nfet_01v8_lvt``  1.005      0.15
output inverter, gate qn    ``sky130_fd_pr__pfet_01v8``      3.365      0.15
==========================  ===============================  =========  =========

The nfets of the stack fill the nfet region of the template. The stack pfets are held to 2.0 um so that the input charge stays within its limit. The output inverter is one full-height finger (drive 2). The keeper has the least width that the lvt model accepts and the longest gate that the rule file allows, because a keeper at L = 0.15 um would need stacks about 2.8 um wide to be overpowered with 0.3 V of margin (design review, finding R10).

1.2 Keeper fight
----------------

The fight is simulated on the netlist that ``signoff extract`` writes. The loop is broken at Q by a source that holds the old output, both inputs switch to the new state, and ``qn`` settles where the stack and the keeper balance. The margin is the distance of that level past half the supply, in the direction of the new state. Thirty instances in one deck each draw their own mismatch from the ``ss_mm`` models, with the seed fixed at 1.

The results at ss (1.60 V, 100 C) are given below. They were printed by ``make sizing`` on commit 3ad6d02.

=========================================  ===========
Figure                                     Value
=========================================  ===========
least margin of 30 samples                 628.0 mV
direction of the least margin              ``qn`` pulled up by the pfet stack
nominal margin, pulled down                784.5 mV
nominal margin, pulled up                  635.5 mV
target margin                              300 mV
=========================================  ===========

The pull-up is the weaker side, because the pfet stack fights an lvt keeper nfet. The margin is twice the target, so the keeper could be stronger, but a stronger keeper only slows the cell. Holding is judged separately by the bench ``celement``.

The nominal pull-down level was compared with a second simulation. The keeper pfet alone, with its gate and drain at the far rail, carries a current, and the nfet stack alone has an on resistance at 20 mV. Their product gives 15.55 mV, against 15.51 mV in the fight. A unit test repeats this comparison within 10 percent.

1.3 Holding
-----------

The bench ``celement`` holds mab_c2_2 for 100 us in each of the four disagreeing input states and switches it between them. The figures below come from ``signoff run signoff/mabrik.toml`` on commit 3ad6d02, with 30 mismatch samples at each corner. The slow-corner rows are the project's own repeats of the two locked rows.

==================  ========  ======================  ===========
Row                 Corner    Largest of 30 samples   Limit
==================  ========  ======================  ===========
c2_hold_droop       tt        2.62 mV                 160 mV
c2_state_errors     tt        0                       0
c2_hold_droop_ss    ss        4.17 mV                 160 mV
c2_state_errors_ss  ss        0                       0
==================  ========  ======================  ===========

The droop is almost entirely the kick of an input edge through the gate capacitance. With the keeper removed (fault ``keeper_removed``), the droop at tt reached 1772 mV in the same run.

1.4 Input charge
----------------

Input capacitance is the charge drawn from a 0.2 ns input ramp over the supply, for each pin, both edges and every level of the other inputs. The same deck is run on the extracted sky130_fd_sc_hd__maj3_2. The results at tt (1.80 V, 25 C) are given below, from the same ``make sizing`` run.

========================  =========  ==========================================
Cell                      Largest    Case
========================  =========  ==========================================
mab_c2_2                  4.579 fF   B rising with A at 1 (Q switches)
sky130_fd_sc_hd__maj3_2   4.149 fF   C rising with A at 0 and B at 1
ratio                     1.104      limit 1.25 (row c2_2_input_ratio)
========================  =========  ==========================================

The locked row c2_2_input_ratio is judged by the bench ``drive100``, which is not built yet, so the ratio above is the project's own figure and not a sign-off result.
