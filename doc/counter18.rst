.. ----------------------------------------------------------------------------
.. counter18.rst   the mod-18 event counter block
.. ----------------------------------------------------------------------------

======================
Mod-18 event counter
======================

1. Design
=========

The block ``counter18`` is the mod-18 event counter of Design Of Asynchronous Digital Circuits (section 2.2), built from the library's own cells. A modulo-3 counter A steps on every transition of the event input, a second modulo-3 counter B steps on every third output transition of A, and a modulo-2 counter C steps on every third output transition of B. The last output of C therefore makes one transition for every eighteen input events. All signals are two-phase, so an event is a transition in either direction.

Each modulo-3 counter is the thesis's first implementation (figure 2.3) with three C-elements. The first element takes the event and the inverted last output, the second takes the inverted event and the first output, and the third takes the event and the second output. The inverters deposit the initial transitions after reset. The modulo-2 counter is a modulo-3 counter whose second output is merged back into its own event input by an XOR, so that the even count receives the extra transition that the thesis describes, and its first and third outputs are the block's outputs o7 and o8.

The block's ports are listed below.

=========  =========  ===========================================================================================================
Port       Direction  Function
=========  =========  ===========================================================================================================
event_in   input      event input, two-phase
reset      input      asserted high, forces every resettable stage to 0; event_in must be 0 while reset is high and when it falls
o1 to o3   output     counter A, o3 makes a transition on every third event
o4 to o6   output     counter B, o6 makes a transition on every ninth event
o7, o8     output     counter C, o8 makes a transition on every eighteenth event
=========  =========  ===========================================================================================================

event_in must be held at 0 while reset is high and when it falls. Released with event_in at 1, the counter miscounts. A stage whose inputs disagree while reset is high would keep its power-up state, so every such stage is a mab_c2r_2 (design review, finding R1). These are the first and second stage of each counter. The third stage sees 0 on both inputs during reset and is a mab_c2_2. When reset falls, no mab_c2r_2 sees 1 on both inputs, so none raises Q on release (design review, finding T3).

The thesis requires the path from the event input through C-element i to the second input of element i + 1 to be slower than the direct path from the event input to the first input of element i + 1. The inverted event reaches the second element through one mab_inv_4, and the first output reaches it through a mab_buf_8 that also drives the output wire. The margin is therefore the delay of the C-element and the buffer, less that of the inverter, and the buffer alone would meet the constraint (section 2 gives the figures).

The instances and their roles are listed below.

==========  ==========  ==============================================================
Instance    Cell        Role
==========  ==========  ==============================================================
tie         mab_tie_1   ties the spare channel of the input merger low
merge_in    mab_xor2_2  input merger of event_in and a spare channel
a_drive     mab_buf_8   drives the event net of counter A
a_inv       mab_inv_4   inverted event of counter A
a_c1        mab_c2r_2   counter A, first stage (event and inverted o3)
a_out1      mab_buf_8   drives o1 to the second stage and the output
a_c2        mab_c2r_2   counter A, second stage (inverted event and o1)
a_c3        mab_c2_2    counter A, third stage (event and o2)
a_back      mab_inv_4   inverted o3, fed back to the first stage
b_drive     mab_buf_8   drives the event net of counter B from o3
b_inv       mab_inv_4   inverted event of counter B
b_c1        mab_c2r_2   counter B, first stage
b_out1      mab_buf_8   drives o4 to the second stage and the output
b_c2        mab_c2r_2   counter B, second stage
b_c3        mab_c2_2    counter B, third stage
b_back      mab_inv_4   inverted o6, fed back to the first stage
c_drive     mab_buf_8   drives the event net of counter C from o6
c_merge     mab_xor2_2  merges the event of counter C with its extra transition
c_inv       mab_inv_4   inverted merged event of counter C
c_c1        mab_c2r_2   counter C, first stage, drives o7
c_out1      mab_buf_8   drives o7 to the second stage and the output
c_c2        mab_c2r_2   counter C, second stage, gives the extra transition
c_c3        mab_c2_2    counter C, third stage, drives o8
c_back      mab_inv_4   inverted o8, fed back to the first stage
==========  ==========  ==============================================================

2. Simulation
=============

The testbench ``block/counter18_tb.v`` runs the netlist on the cells' Verilog models in Icarus, compiled with ``-gspecify`` so that the models' Liberty delays apply. It holds reset for 10 ns and requires every output to be 0, not x. At the fall of reset it requires that no mab_c2r_2 sees 1 on both inputs. It then drives 72 events, 10 ns apart, and after each one compares every output with its expected state and counts its transitions, so that a glitch fails as well as a wrong level. It prints each event on which o8 makes a transition, and it stops with an error after 1,152 output transitions in all, so that an oscillating netlist cannot run on while time advances (a unit test of a C-element fed back on itself through an inverter holds this).

``make counter-sim`` runs it in CI on the netlist as written, and ``make block-sim`` runs it again on the netlist that OpenROAD writes after routing (``build/block/6_final.v``, with its taps and fill cells), so that the placed and routed block is simulated too. On commit c581730, before the C-elements had delays, the first printed transitions of o8 at events 18, 36, 54 and 72 and no others, and ended with a pass. With the models of commit 1e38c89, which carry the C-elements' delays, ``make counter-sim`` printed the same four events and passed.

The deliberate test bug ``tests/faults/c2r_stage_unreset.patch`` replaces the second stage of counter A by a mab_c2_2, which has no reset. It is the fault ``c2r_stage_unreset`` in the sign-off configuration. In the sign-off run of section 3 the testbench failed on it, because o2 and everything after it stayed x.

Two weaknesses of the testbench were found, and the race margin in simulation is given, below.

* Compiled without ``-gspecify``, the models have no delay, the modulo-2 counter oscillates in zero time, and vvp never leaves that time step. No count in the testbench can stop it, so the make target always compiles with ``-gspecify``.
* The models carry the C-elements' specify delays, so the race margin at each second stage is the first stage's A to Q delay plus the buffer delay, less the inverter delay. The margins are given below, from the specify blocks of the models written from the typical Liberty of commit 1e38c89 (0.1 ns and 10 fF).

  =======  ==================  ================  =================  ========
  Event    mab_c2r_2 A to Q    mab_buf_8 A to X  mab_inv_4 A to Y   Margin
  =======  ==================  ================  =================  ========
  rising   161.2 ps (Q rises)  84.8 ps           35.8 ps (Y falls)  210.3 ps
  falling  218.8 ps (Q falls)  93.4 ps           43.7 ps (Y rises)  268.5 ps
  =======  ==================  ================  =================  ========

* A netlist without the output buffers (o1 straight into the second stage) failed the testbench with spurious transitions while the C-elements had no delay. With their delays it passes, because the margin without the buffer is still 125.4 ps rising and 175.1 ps falling. The unit test of that case is kept and marked as an expected failure, and a second case that delays the inverted event of counter A by three mab_buf_8 fails the testbench with a spurious transition of o2.

3. Place and route
==================

``make block`` writes the platform from the rule file into ``build/block/platform`` with ``python3 -m mabrik.layout.platform``, fills the templates of ``block/platform``, and runs ``block/flow.tcl`` in OpenROAD. The platform takes every number from the rule file: the site and row height, the li1 and met1 tracks on the vertical tracks and the row tracks, the kit's grid for met2 to met5, 0.96 um met1 follow-pins, met4 straps that carry the block's supply pins, the flow tap distance of 14 um with mab_tap_1, and the fill cells. The kit's technology LEF is read where it lies under ``$PDK_ROOT``.

The flow places and routes the netlist as written. It reads the built LEF, the typical Liberty and ``block/counter18.v``, makes a floorplan at 40 percent utilisation with one row and ten sites of margin, places taps, power grid and pins, and runs global placement, detailed placement, fill, global routing and detailed routing with seed 7 on as many threads as ``nproc`` gives. It calls no synthesis, resizing, buffering or clock tree step. Because sign-off leaves antennas out of its routed check, the flow runs OpenROAD's ``check_antennas`` against the technology LEF's ratios and, like a detailed routing violation, an antenna violation stops it. It writes ``6_final.odb``, ``6_final.def`` and ``6_final.v``, and ``block/stream.py`` merges the DEF with the cells' own GDS through the klayout module's LEF/DEF reader and the kit's layer map into ``counter18.gds``. Two runs on commit 8e290a7 gave the same DEF.

The block's figures below were printed by the flow and by ``block/figures.py`` (OpenROAD's database) in ``make block`` on commit 8c3485b, with mab_c2r_2 in its redrawn 13 sites. Utilisation is cell area over core area.

==============================  ====================
Figure                          counter18
==============================  ====================
die                             44.22 by 45.90 um
core                            34.96 by 32.64 um, 6 rows
core area                       1141.1 um2
logic cells                     24 cells, 490.5 um2
utilisation, logic cells        43.0 percent
utilisation, logic and taps     44.7 percent
taps                            8
fill cells                      61
routed signal wire              460.0 um over 26 nets
detailed routing violations     0
nets with antenna violations    0
==============================  ====================

The logic cells by type are listed below.

===========  =====  ==========
Cell         Count  Area (um2)
===========  =====  ==========
mab_c2r_2    6      195.2
mab_c2_2     3      67.6
mab_buf_8    6      120.1
mab_inv_4    6      45.0
mab_xor2_2   2      55.1
mab_tie_1    1      7.5
===========  =====  ==========

Sign-off judges the block in its ``routed`` check. In ``signoff run signoff/mabrik.toml`` on the same commit the check passed 14 of 14 items: every row cell is used as now drawn, LVS matched 231 devices, and Magic's full rules and the kit's KLayout deck found no violation. Sign-off states that it does not check the block's timing, antennas or density. The flow's antenna check covers the second, and the block's timing and density are not checked.

The taps stand 13.8 um and 27.6 um from the start of the 34.96 um rows. The first and last rows, whose outer wells are their own, hold both. The rows between hold one each, alternately, so that every well shared by two rows holds a tap within 14 um of each point of both rows. The QA wells check that measures each diffusion's distance to its tap on the block's database comes with the QA wells step.

4. Beside sky130_fd_sc_hd
=========================

For comparison, a synchronous mod-18 counter (a 5-bit count and a toggle flip-flop with asynchronous reset, ``block/reference/counter18_sync.v``) was taken through the stock OpenROAD flow scripts on the platform sky130hd, with a 10 ns clock and seed 42. Its script ``block/reference/run.sh`` runs outside CI. The figures below come from its run on commit 8e290a7 with two cores (44 s of flow time), read by the same ``block/figures.py``. The flow fixes the core at 31.28 by 29.92 um, because at 40 percent utilisation the platform's met4 and met5 straps do not fit the rows.

==============================  ====================  ====================
Figure                          counter18             counter18_sync
==============================  ====================  ====================
outputs                         8 (o1 to o8)          1 (out)
die                             44.22 by 45.90 um     35.88 by 35.36 um
core area                       1141.1 um2            935.9 um2
logic cells                     24                    25
logic cell area                 490.5 um2             296.5 um2
utilisation, logic cells        43.0 percent          31.7 percent
taps                            8                     13
routed signal wire              460.0 um              315.9 um
==============================  ====================  ====================

The synchronous counter's 25 logic cells are 6 sky130_fd_sc_hd__dfrtp_1, 4 ha_1, 3 inv_1, 2 nand2b_1, and4bb_1, nor2_1, nor3b_1, o21ai_0 and xor2_1, with 3 clkbuf_2 of the clock tree and 2 clkdlybuf4s50_1 that the flow put on the reset input and the output. The library's counter spends its area on drive: its cells are sized to drive long handshake wires and sit on rows twice as tall as those of sky130_fd_sc_hd. It needs no clock and makes a transition only on an event.

5. Not yet done
===============

The ngspice run of the counter extracted from the routed layout, and the check of the thesis's delay constraints on the routed block, come with a later step and stand in the pending list.
