.. ----------------------------------------------------------------------------
.. characterisation.rst   method, run times and cross-checks of the Liberty
.. ----------------------------------------------------------------------------

================
Characterisation
================

1. Method
=========

Every cell is characterised by ``python3 -m mabrik.characterisation.characterize`` with ngspice, on the netlist that ``signoff extract`` writes to ``build/extracted/`` (Magic, coupling capacitance, no wire resistance) and with the kit's combined models (``libs.tech/combined/sky130.lib.spice``). The corners are read from the specification's limits file, and each gives one Liberty file in ``views/liberty/``.

The corners are listed below.

======  =======  ==========  ===========  ==============================
Corner  Process  Supply (V)  Temperature  Liberty
======  =======  ==========  ===========  ==============================
tt      tt       1.80        25 C         ``mabrik__tt_025C_1v80.lib``
ss      ss       1.60        100 C        ``mabrik__ss_100C_1v60.lib``
======  =======  ==========  ===========  ==============================

The function of each cell comes from its hand-written source ``cells/<cell>/cell.toml``: the pin directions, the function of each output, the statetable of a C-element and the max_capacitance of each switching output. The Liberty writer copies the functions and statetables from it, and the characteriser derives from it every timing arc, every side state of an arc and every still state for leakage. Nothing of it is taken from the CDL, the layout or a simulation.

Each table point is one instance of the cell with its own supply source and input sources. The switching pin of a combinational arc rises 1 ns after the presets and falls 12 ns later, while the other inputs hold the side state of the arc. The input is a straight ramp whose 20 to 80 percent time is the table's slew, so its full swing lasts the slew divided by 0.6. The quantities are measured as below.

=====================  ====================================================================
Quantity               Method
=====================  ====================================================================
Delay                  50 percent of the input to 50 percent of the output
Slew                   20 to 80 percent of the output, slew derate 1.0
Table grid             7 input slews from 0.01 to 1.5 ns by 7 loads from 0.5 fF to the output's max_capacitance, both geometric
Internal energy        supply charge over the 12 ns after an edge times the supply, less the leakage over the window, less C V squared of the load where the output rises (pJ)
Pin capacitance        input charge over the swing, for a 0.1 ns input into 10 fF, from every side state and held state with the pin low, and for a C-element with the pin high as well, the largest kept for each edge
Leakage                supply current times supply in one operating point of every still state (nW), a held state steered by a nodeset on its output
=====================  ====================================================================

Every output of an instance is read 50 ps before the edge and at the end of each window, and one that lies more than 2 percent of the supply from the level that the function source gives stops the run. A preset that leaves the wrong state is therefore never measured as the state it names. A missing or garbled measure, a netlist that lacks the cell or whose ports differ from the function source, and a load beyond max_capacitance stop the run as well. No Liberty file is written after such a stop. Where the ``when`` of an arc allows several side states, each is simulated and the slowest delay of each point is kept with its own slew and energy.

The arcs of a C-element are derived from its statetable. Every still state is taken in turn, each input is moved once, and every move that changes the output is an arc instance. The instances are grouped by pin, timing sense and output edge, so each arc switches the output on one edge only, and it is written as a timing group of its own with only that edge's delay, transition and energy tables. The ``when`` of an arc lists the side levels from which it switches. It is given even where the arc switches the output from every side state that can hold the output at its starting level, because OpenSTA drops an arc without a ``when`` wherever a conditional arc between the same pins is enabled. The R to Q fall of mab_c2r_2 without a ``when`` found no path with A and B tied high, beside the enabled rise ``when A&B``, in the chain test of section 5. Each side state is reached by presets that move one pin at a time from a vector that sets the state alone (``Function.path``), and a state that no such sequence reaches is refused. The pin then moves once, from the level at which the arc starts. The arcs of this release are listed below.

=========  ====  ======  ==============  =================  ====================================
Cell       Pin   Q edge  Sense           When               Side states simulated
=========  ====  ======  ==============  =================  ====================================
mab_c2_2   A, B  rise    positive_unate  B, A               the other input at 1, Q at 0
mab_c2_2   A, B  fall    positive_unate  !B, !A             the other input at 0, Q at 1
mab_c2r_2  A, B  rise    positive_unate  B&!R, A&!R         the other input at 1, R at 0, Q at 0
mab_c2r_2  A, B  fall    positive_unate  !B&!R, !A&!R       the other input at 0, R at 0, Q at 1
mab_c2r_2  R     rise    negative_unate  A&B                A = B = 1, Q at 0 (the release)
mab_c2r_2  R     fall    negative_unate  !A&B | A&!B | A&B  the three states that hold Q at 1
=========  ====  ======  ==============  =================  ====================================

The input that arrives last switches a C-element, so the arcs of A and B name the other input at the agreeing level. R rising forces Q low from every state that holds Q at 1 (A = B = 1, and A and B disagreeing with Q at 1), so the ``when`` of that arc names all three, and its tables are the slowest of the three states. R falling raises Q only with A = B = 1, which the counter keeps out of use (design review, finding T3), and the arc is characterised so that timing tools can see it.

The max_capacitance of each output is the load at which its output slew at ss reaches about 1.5 ns. Every switching output of the library is held to this by ``python3 -m mabrik.studies.maxcap``, which ``make cross-check`` runs. The figure of an output is the larger of its rise and fall slew (20 to 80 percent) at max_capacitance for a 0.1 ns input, and it must lie within 1.35 to 1.65 ns.

The slews are read from the transition tables of every arc of the output in the ss Liberty at the last load, interpolated linearly along the input slew, and the largest rise and the largest fall over the arcs are kept. An arc of a C-element gives one edge only. The arcs of each output must be those of its function source, and the last load of each table and the pin's max_capacitance attribute must equal the function source. A missing or garbled table fails the check. The tap, tie and fill cells have no switching output and are listed as such. Until the C-elements had arcs, their Q was simulated in a committed deck, which went with the arcs.

The figures below were printed by ``python3 -m mabrik.studies.maxcap`` on commit f08a88b.

==========  ======  ====================  =========  =========
Cell        Output  max_capacitance (pF)  Rise (ns)  Fall (ns)
==========  ======  ====================  =========  =========
mab_inv_4   Y       0.85                  1.286      1.430
mab_buf_8   X       1.7                   1.289      1.432
mab_xor2_2  X       0.85                  1.291      1.433
mab_c2_2    Q       0.45                  1.399      0.825
mab_c2r_2   Q       0.45                  1.404      0.827
==========  ======  ====================  =========  =========

All 5 outputs lie within the band. No transition table of the three combinational cells in the ss Liberty holds a slew above 1.46 ns. The C-elements share one output inverter and both take 0.45 pF.

The output inverter of the C-elements has the two nfets of mab_inv_4 and one of its two pfets, so their slews at 0.45 pF are compared by hand with mab_inv_4's ss tables at the same load and input: the fall slew of mab_inv_4 (0.760 ns) and twice its rise slew (1.368 ns). The A and B arcs of mab_c2_2 read 2.2 percent above in rise and 8.6 percent in fall, and those of mab_c2r_2 2.6 and 8.8 percent, because the state node drives the output inverter more slowly than a 0.1 ns ramp. ``tests/test_maxcap.py`` holds the largest rise and fall of the A and B arcs of both C-elements within 12 percent of the hand figures, which a swapped edge, a halved or a doubled slew misses.

2. Decks and workers
====================

A deck holds at most 49 instances and runs the KLU solver, with a 2 ps print step and a largest step of 5 ps. The timing tables of one arc and side state fill one deck. The pin capacitance probes of all cells share one deck per corner, as do the leakage states. Decks are sorted by size (instances times devices times simulated time) and submitted longest first to a ``concurrent.futures`` executor, which is a local pool of two worker processes unless a Dask scheduler is named by ``--scheduler ADDRESS``. Each ngspice process runs one thread in its own run folder under ``build/characterize/<corner>/<deck>/``. A unit test (``tests/test_dask.py``) starts a Dask ``LocalCluster`` on 127.0.0.1 and requires the Liberty of mab_inv_4 that it gives to equal the local pool's to the byte.

The run times below were printed by ``python3 -m mabrik.characterisation.characterize`` in ``.ci/run`` on a clean clone of commit f08a88b with an empty HOME, pinned to two cores of an 8-core machine with ``taskset -c 6,7``. The whole phase took 958 s (1907 core-seconds of ngspice), against its budget in the CI budget document. The C-elements now take as long as the rest of the library, because mab_c2r_2 has eight table decks at each corner (three of them for the R to Q fall, one for each state that holds Q at 1) and mab_c2_2 four, against four for mab_xor2_2.

==================  ===============  ===============
Deck                tt (core-s)      ss (core-s)
==================  ===============  ===============
mab_inv_4 tables    19               19
mab_buf_8 tables    31               55
mab_xor2_2 tables   281              306
mab_c2_2 tables     150              153
mab_c2r_2 tables    388              394
pin capacitance     47               46
leakage             9                9
==================  ===============  ===============

The run on commit 949fa3e, before the C-elements had arcs, took 374 s (739 core-seconds) on the same two cores.

Loading the models takes 6 to 11 s of each deck (total elapsed less analysis time in the ngspice logs of the same run). The pin capacitance probes of all cells therefore share one deck for each corner, which ran 34 s at tt where the five separate decks of the first run of the characteriser (before commit ef0b1e7) had taken 55 s.

3. Liberty files
================

Each file begins with a comment naming its generator and states its units (ns, pF, V, nW, and pJ for internal energy), thresholds, operating conditions and templates. Every cell of the library is in both files, the tap, tie and fill cells with area, leakage and power pins only. The area of each cell is read from its LEF.

The C-elements carry their statetable with the internal node IQ, their pin capacitances, the leakage of each held state (for example ``!A&B&Q``) and the arcs of section 1, each a ``combinational`` timing group with its ``when`` (also given as ``sdf_cond``) and an ``internal_power`` group of the same ``when``. The kit's own statetable cells give their arcs as combinational timing groups too (sky130_fd_sc_hd__dlclkp, CLK to GCLK).

The recovery and removal of R on mab_c2r_2 are not simulated. An edge of A or B that would switch Q after the release leaves the same state whether it comes before or after R falls, because a release with A = B = 1 raises Q itself (the R to Q rise arc). The order does matter for an edge that makes A and B disagree just after a release with both high, and that release is kept out of use by the counter (design review, finding T3). The least pulse width of R is not simulated either, because it depends on the load of Q, which drives the keeper, and a Liberty pulse-width constraint has no load index. The header of each file and the datasheet of mab_c2r_2 state both.

The output Q of each C-element is given as ``state_function : "IQ"`` with ``internal_node : "IQ"``, the form of the kit's statetable cells, because ABC stops on a plain ``function`` that names an internal node. The project's Liberty readers refuse that plain form too.

The Verilog models in ``views/verilog/`` are written by ``python3 -m mabrik.characterisation.verilog`` from the typical Liberty. Each output is a continuous assignment, or for a C-element a sequential user-defined primitive built from the statetable rows (with a latch in its place under ``SYNTHESIS``, because Yosys reads no user-defined primitive). A ``specify`` block gives each timing arc the Liberty's cell_rise and cell_fall at 0.1 ns and 10 fF, with the timing sense as the path's polarity (``+=>`` or ``-=>``). The two one-edge arcs of a C-element pin become one path without a condition, with the rise of one and the fall of the other, because the direction of the pin's edge alone decides which of them can switch Q. Yosys parses polarity only with ``-specify``, so under ``SYNTHESIS``, which every Yosys read defines, the same paths and delays are given without polarity. Icarus defines no such macro and takes the polar paths, with their delays in force under ``-gspecify``. The writer stops when a Liberty function, statetable or pin differs from the function source. The datasheets in ``doc/datasheets/`` are written by ``python3 -m mabrik.characterisation.datasheet`` from the function source, the CDL, the layout and both Liberty files.

4. Sign-off
===========

Sign-off simulates the Liberty again in its own decks. The figures below come from ``signoff run signoff/mabrik.toml`` on commit 1e38c89, whose Liberty files are the present ones. The run ended with SIGNOFF PASS.

The checks that judge the characterisation are listed below.

=======  ===============  ==========================================================================
Check    Items passed     Remarks
=======  ===============  ==========================================================================
liberty  103 of 103       OpenSTA and Yosys read both files without complaint, and every arc of the C-elements is present
logic    34 of 34         every cell with logic at tt and ss, the C-elements' statetables included
arcs     174 of 174       largest difference 0.70 percent (8 ps) in delay and 4.45 percent (0.72 ps) in slew; the C-elements' arcs are judged from the slowest side state that each ``when`` allows
rebuilt  47 of 47         the rebuilt Liberty, Verilog and datasheets equal the committed ones
=======  ===============  ==========================================================================

Before the sequencing step, the run on commit aed632d passed liberty on 99 of 103 items and arcs on 130 of 134, the misses being the C-elements' missing arcs, which stood in the pending list.

In the same run the energies lay within 2.6 percent of ngspice. The leakage states agreed with it in the four digits printed, but for ``A&!B&!R&!Q`` of mab_c2r_2 at ss, whose 3654 pW lie 0.5 percent above ngspice's 3636 pW. Sign-off holds pin capacitance within a factor of 1.35 of the range of charge over swing that its own decks give. The capacitances of B of the C-elements lie up to 0.5 percent above that range, and B of mab_xor2_2 (8.72 fF) 7 percent above it (8.10 to 8.15 fF), where the cross-check's own deck gives 8.74 and 8.76 fF for its rise and fall (section 5).

The leakage of mab_c2r_2 as first drawn was 20.9 uW at tt in the state ``A&B&R&!Q``, where its keeper pulled the state node up against both nfet stacks (design review, finding S3). In the redrawn cell a series nfet cuts the stack during reset. With the 1.26 um reset pfet of the sequencing step its largest leakage state is ``!A&B&!R&Q``, at 1.19 nW at tt and 5.95 nW at ss in the committed Liberty files (Cell sizing, section 5.4).

5. Cross-checks
===============

The figures that sign-off does not simulate again, or judges only loosely, are compared once with a second source by ``python3 -m mabrik.studies.crosscheck``, which ``make check`` runs after sign-off. Sign-off holds pin capacitance and the sum of rise and fall energy only within a factor of 1.35, so each own bound below is set to catch a factor of 1.3 and a swapped edge. Every second source is an own deck at tt on the extracted netlist, written apart from the characteriser's decks, and runs with Gear integration, because the trapezoidal rule leaves a ringing supply current after an edge that a leakage sample would pick up.

The checks are listed below. The error is taken over the second source.

.. list-table::
   :header-rows: 1
   :widths: 10 30 34 10 16

   * - Check
     - Ours
     - Second source
     - Bound
     - Smallest error caught
   * - kit
     - delay and slew of sky130_fd_sc_hd__inv_4 and __xor2_2, characterised by the same code at one point of the kit's tables (slew index 3 and load index 3, 0.1225 ns and 16.8 fF for inv_4)
     - the kit's typical Liberty at the same point
     - 10 %
     - a swapped edge, half or double
   * - capacitance
     - rise_capacitance and fall_capacitance of every input pin of every cell with logic, and their mean (``capacitance``)
     - for each edge, the largest over the still states of the function source of the time that a 2 uA current takes to carry the pin from one rail to the other, times the current, over the swing
     - 5 %
     - a factor of 1.053 or 0.95
   * - energy
     - rise_power and fall_power of mab_buf_8, A to X, at the first point of the table (0.01 ns, 0.5 fF)
     - supply charge less the charge into the load, less leakage, times the supply, in a 6 ns window after each edge
     - 5 %
     - a factor of 1.053 or 0.95, and a swap of rise and fall, which lie 35 % apart
   * - leakage
     - every state of mab_inv_4 and mab_c2_2
     - supply current averaged over the second half of a 1 us transient, with the states taken from the function source and each output still at its level at the end
     - 5 %
     - a factor of 1.053, and two swapped states that lie more than 5 % apart
   * - arc
     - delay and slew of A to Q rise of mab_c2_2 and of R to Q fall of mab_c2r_2 at one table point (section 5.1)
     - the same edges simulated from each held state, with the slowest state of R to Q kept
     - 5 %
     - a factor of 1.053 or 0.95, and the rise tables in place of the fall tables or the reverse
   * - maxcap
     - larger of the rise and fall slew at max_capacitance at ss for a 0.1 ns input (section 1)
     - the ss Liberty's transition tables
     - 1.35 to 1.65 ns
     - about 15 % too much load (18 % for the C-elements), or 4 to 6 % too little

The two bounds of the maxcap row are scaled from the table figures, because the slew grows nearly in proportion to the load, and were not simulated.

The figures below were printed by ``python3 -m mabrik.studies.crosscheck`` on commit aed632d, at tt.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 10 10

   * - Item
     - Ours
     - Second
     - Error
     - Bound
   * - inv_4 A to Y, cell_rise and cell_fall (ps)
     - 101.5, 57.1
     - 100.8, 58.5
     - 2.4 %
     - 10 %
   * - inv_4 A to Y, rise and fall transition (ps)
     - 62.8, 41.6
     - 63.1, 43.0
     - 3.3 %
     - 10 %
   * - xor2_2, 8 arcs, cell_rise and cell_fall (ps)
     - 88 to 195
     - 92 to 209
     - 7.1 %
     - 10 %
   * - xor2_2, 8 arcs, rise and fall transition (ps)
     - 41 to 141
     - 45 to 150
     - 9.3 %
     - 10 %
   * - mab_buf_8 A to X, rise_power and fall_power (pJ)
     - 0.05336, 0.0719
     - 0.05315, 0.0720
     - 0.4 %
     - 5 %
   * - leakage, 2 states of mab_inv_4 and 6 of mab_c2_2 (nW)
     - 0.0171 to 1.573
     - 0.0171 to 1.573
     - 0.0 %
     - 5 %
   * - pin capacitance, 9 pins, each edge and the mean (fF)
     - 2.02 to 11.28
     - 2.02 to 11.27
     - 1.1 %
     - 5 %

The maxcap figures are those of section 1.

The error column gives the largest error of each row. The kit's slews lie 3 to 9 percent above the characteriser's, which takes a straight input ramp where the kit's characterisation used its own driver.

The constant-current deck sets each still state of the function source by initial conditions on the pins and on a held output. The check stops unless the output holds that state before the edge and has gone where the function source says after it, so that no edge is measured from a state other than the one it names. Its first run found that the characteriser had started every pin low. The falling edge of B that switches Q of a C-element (A low, Q high) is reached by no rising edge of B, so the Liberty of commit 14f47b6 gave B of mab_c2_2 a fall capacitance of 2.91 fF where the deck gave 3.78 fF, 23 percent more. The pins of a C-element now also start high (section 1). After that change no pin of the library has rise and fall capacitances more than 1.5 percent apart (A of the C-elements at tt), so a swap of the two can no longer be told apart within the 5 percent bound, and would move the load on a driver by less than 1.5 percent of the pin.

The unit tests in ``tests/test_crosscheck.py`` run the own decks once and hold copies of the typical Liberty, each changed by the test, against them:

* pin A of mab_inv_4 at 1.6 times, in all three attributes and in ``capacitance`` alone (17.96 fF),
* a capacitance of mab_c2_2 at 1.3 times and at 1/1.3,
* B of mab_c2_2 with the rise and fall capacitances of commit 14f47b6 (3.76 and 2.91 fF), as read and swapped,
* rise_power and fall_power of mab_buf_8 swapped at the checked point, and fall_power doubled.

Each must miss exactly the rows it changes, and the committed Liberty must pass every row.

The hand calculation of pin capacitance (``python3 -m mabrik.studies.handcalc``) stays as a figure of the design documents. For mab_inv_4 pin A it gives 14.24 fF (10.75 fF of channel, 2.50 fF of overlap, 0.24 fF of fringe and 0.75 fF of wiring), 26 percent above the characterised 11.27 fF, because the channel charge of a device that turns on swings by 60 to 75 percent of W L Cox rather than all of it. The channel term alone lies nearer the measured figure than the whole, so the hand figure does not confirm the overlap, fringe and wiring terms.

5.1 Timing arcs of the C-elements
---------------------------------

The own deck of the arcs simulates two arcs at tt on the extracted netlists: A to Q rise of mab_c2_2 from ``!A&B&!Q``, and R to Q fall of mab_c2r_2 from each of the three states that hold Q high (``!A&B&!R&Q``, ``A&!B&!R&Q`` and ``A&B&!R&Q``). Every state has its own instance, is set by an initial condition on Q and is left by one straight ramp of the pin. The check stops unless Q lies within 10 percent of the supply of its rail 50 ps before the edge and 6 ns after it, and no crossing may come before the edge. The slowest state of R to Q is compared, because the Liberty keeps the slowest.

Both arcs are compared at slew index 3 and load index 3 (0.1225 ns and 15 fF). A grid point is taken so that the Liberty value is a simulated figure and no interpolation enters the comparison, and this one lies inside both axes, as the kit check's point does. Delay and slew must agree within 5 percent.

The figures below were printed by ``python3 -m mabrik.studies.crosscheck`` on commit f08a88b, at tt, on the committed Liberty (mab_c2r_2 with its 1.26 um reset pfet).

.. list-table::
   :header-rows: 1
   :widths: 24 18 14 14 14 14

   * - Arc
     - Held state
     - Delay, Liberty (ps)
     - Delay, own deck (ps)
     - Slew, Liberty (ps)
     - Slew, own deck (ps)
   * - mab_c2_2 A to Q rise
     - ``!A&B&!Q``
     - 147.3
     - 148.2
     - 68.71
     - 68.84
   * - mab_c2r_2 R to Q fall
     - ``A&B&!R&Q``, the slowest
     - 183.1
     - 183.2
     - 49.55
     - 49.70

The largest error is 0.6 percent, in the delay of A to Q. Before the reset pfet was widened, a run on commit 6a55280 with a Liberty of the 0.42 um reset pfet gave 631.6 ps in the Liberty and 631.5 ps in the own deck for R to Q fall, with the same A to Q figures. The unit tests hold changed copies of the typical Liberty against one run of the deck: the cell_rise of A to Q ``when "B"`` doubled, the rise tables of A to Q replaced by its fall tables (``when "!B"``), and the cell_fall or the fall_transition of R to Q replaced by the rise table of R to Q (``when "A&B"``). Each copy must miss exactly the rows it changes. The tests read every expected figure from the Liberty, so they hold for a Liberty whose reset path has been resized.

OpenSTA reads the same arcs in ``tests/test_sta.py``, which times a chain of mab_buf_8, the C-element and mab_buf_8 from a 0.1 ns input ramp into a 15 fF load. The other pins of the C-element are tied by constant nets (``1'b1`` and ``1'b0``), which OpenSTA honours for ``when``, so with B tied high a falling input finds no path through A of mab_c2_2. Each stage delay of the C-elements must equal the bilinear lookup of the table of its arc at the slew and load that OpenSTA reports. The mab_c2_2 chain is also simulated in one ngspice transient of the extracted cells with the same ramp and load and no wiring, and OpenSTA must lie within 5 percent of it on the whole chain and on the C-element stage. A copy of the Liberty with every cell_rise of mab_c2_2 doubled misses both. On commit f08a88b the functions of the test gave the figures below.

======================  ============  ============  ==========
Path                    OpenSTA (ps)  ngspice (ps)  Difference
======================  ============  ============  ==========
whole mab_c2_2 chain    263.7         269.6         -2.2 %
mab_c2_2 stage, A to Q  109.1         110.7         -1.5 %
======================  ============  ============  ==========

OpenSTA takes an arc without a ``when`` as the default of the arcs with a ``when`` between the same pins, and disables it wherever one of them is enabled. The R to Q fall of mab_c2r_2 was first written without a ``when``, beside the R to Q rise ``when "A&B"``, and with A and B tied high, the slowest state of the reset, the test found no path from R rising to Q falling. The fall now carries the three states that switch it in its ``when`` (section 1), and the chain with A and B tied high is timed like those with A and B disagreeing.
