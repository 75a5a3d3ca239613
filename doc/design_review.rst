.. ----------------------------------------------------------------------------
.. design_review.rst   findings against the plan and what covers them
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The findings below are those of the design review of the architecture (section 1), in which concrete cases were worked through the plan before any design work. The plan was fixed for each of them. The last column names the test or run that covers it, or the step that will build that test where it does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A counter stage fed through an inverter sees 1 and 0 during reset and keeps its power-up state, so its output stays x in Icarus and toggles on the wrong events in ngspice.
     - high
     - Every stage whose inputs disagree during reset is a mab_c2r_2, and the testbench checks that every output is 0 after reset.
     - mab_c2r_2 exists, and the bench ``celement`` resets it with its inputs agreeing at 0 and at 1 and disagreeing both ways, with 30 mismatch samples at tt and ss (spec rows c2r_state_errors and c2r_state_errors_ss, in CI). In ``block/counter18.v`` the first and second stage of each counter are mab_c2r_2. The Icarus testbench ``block/counter18_tb.v`` (``make counter-sim``, in CI) requires every output to be 0 and none x after reset, then 72 events with o8 making transitions at events 18, 36, 54 and 72 only, which it showed on commit c581730. The fault c2r_stage_unreset, which makes one such stage a mab_c2_2, failed the testbench in ``signoff run`` in the CI run of commit 7b5c11b (Mod-18 event counter, section 2). The extracted counter run from reset comes with a later step, not built yet.
   * - R2
     - The rule that implants meet with equal extents fails at every tap junction of a clean library, so the own-command faults would fail on the clean copy.
     - high
     - Rails and nwell meet with equal extents, implants are judged by legality along the junction, lvtn by a gap of 0 or at least 0.38 um, and the profile declares the tap's patches.
     - Unit test of QA abutment on arrays with mab_tap_1 in every flip, and the fault nwell_notch (QA abutment step, not built yet).
   * - R3
     - Nwell flush with the cell sides cannot enclose the ntap of a one-site tap by 0.18 um, so diff/tap.10 fails at every row end.
     - high
     - Nwell extends 0.19 um beyond both side edges.
     - signoff ``drc`` and ``abutment`` on mab_tap_1 and every row cell, run in CI and passing.
   * - R4
     - The in-row tap pitch of 29.9 um used as OpenROAD's tap distance puts the first tap of an edge row 29.9 um in, beyond latch-up reach.
     - high
     - The rule file states a flow tap distance of 14 um apart from the in-row pitch, and the QA wells check runs on the placed rows.
     - Unit test of both tap distances against a hand calculation (in CI). The block platform takes the flow distance of 14 um from the rule file (``tests/test_platform.py``, with a distance just past the reach refused). The routed counter passes signoff ``routed`` with Magic's full rules and the kit's KLayout deck in ``signoff run`` in the CI run of commit 7b5c11b, with its edge-row taps 13.8 um from the row start (Mod-18 event counter, section 3). QA wells on the block's database comes with the QA wells step, not built yet.
   * - R5
     - mab_c2r_2 had no R to Q arc and its A and B arcs left R free, so an arc was missing and one ``when`` allowed R = 1.
     - medium
     - R to Q is a negative-unate arc on both edges: the fall from each of the three states that hold Q at 1, and the rise ``when`` A&B (finding T3). Every A and B arc carries !R. The recovery and removal of R and its least pulse width are stated as not simulated, with the reason, in the header of each Liberty file and in the datasheet (Characterisation, section 3).
     - Signoff ``liberty`` and ``arcs`` on mab_c2r_2 at tt and ss, in ``signoff run`` (in CI), which passed every item of both (103 of 103 and 174 of 174 for the library) on commit 1e38c89. The arcs are derived from the statetable by ``Function.state_arcs``, which ``tests/test_function.py`` holds to the six arcs of mab_c2r_2.
   * - R6
     - The Magic writer had no type for poly or tap diffusion, so gates lost their poly and tap surround became diff.
     - high
     - Every drawn layer has a Magic type, and tap diffusion maps to the substrate types.
     - Unit test of the Magic round trip in CI (``tests/test_magic.py``): Magic loads the view of mab_inv_4, mab_tap_1 and mab_c2_2 and writes GDS that equals the project's own on every drawn layer. Implants, lvtn, npc and the standard-cell marker travel as mask hints in the kit's form, and a second test requires the implants that Magic grows by itself to lie inside the drawn ones.
   * - R7
     - A vertical pin moved by half a track in y still covers an on-track via point, so the half-track patch was not caught.
     - medium
     - The patch moves the pin 0.23 um in x, and pin access also flags a pin whose centre line is off its track.
     - Fault pin_half_track (QA pin-access step, not built yet).
   * - R8
     - The budget left out the Magic-view sign-off run and the extracted counter run, so its sum passed 60 min.
     - high
     - The Magic view is proven by a unit test, the extracted counter takes 36 events, and the budget is replaced by measured phase times.
     - Phase times printed by ``.ci/run`` and recorded in the budget document (in CI).
   * - R9
     - Characterisation of the own cells came to about 15 min on 2 workers, beyond its 12 min.
     - medium
     - KLU, decks of about 49 instances packed by size, and the kit cross-check at one grid point.
     - Characterisation phase time printed by ``.ci/run``: 330 s on two cores for 11 cells at tt and ss, on a clean clone of commit 9948883, and 196 s on commit 7b5c11b (CI budget, section 1). The characteriser packs decks of at most 49 instances, longest first, onto two worker processes, with KLU, and the kit cells are characterised at one point of their tables only (Characterisation, sections 2 and 5). With the arcs of the C-elements the phase took 958 s on a clean clone of commit f08a88b, past the plan's 12 minutes again, because mab_c2r_2 alone has eight table decks at each corner. The budget was rebalanced within its total to 21 minutes for characterisation (CI budget, section 2).
   * - R10
     - At L = 0.15 um the weakest keeper needs input stacks about 2.8 um wide, which puts the pin over 1.25 times maj3_2's input.
     - medium
     - Keepers are long-channel (L up to 1 um) or stacked, stated in the rule file, and sized at ss with 30 mismatch samples.
     - The keepers of mab_c2_2 and mab_c2r_2 are 0.42 um by 1.0 um, stated in the rule file and checked by its loader. Both cells are drawn with input stacks of 0.70 um (nfet) and 1.66 um (pfet). The two keeper fights of ``make sizing`` (``python3 -m mabrik keeper --cell mab_c2_2`` and ``--cell mab_c2r_2``) gave least margins of 583.2 mV (mab_c2_2) and 586.2 mV (mab_c2r_2) at ss over 30 mismatch samples on commit 14f47b6, as on commit f8e2a7b (Cell sizing, sections 1.3 and 5.3). Spec rows c2_state_errors, c2_state_errors_ss and c2_2_input_ratio pass in ``signoff run`` (in CI). The last read 1.165 at tt and 1.184 at ss in ``signoff sim signoff/mabrik.toml drive100 --corner tt --samples 0`` and the same command with ``--corner ss``, run on commit 14f47b6.
   * - R11
     - A 50 ns hold cannot show leakage, because an unkept node droops only 5 mV in that time.
     - medium
     - The hold lasts 100 us, and a planted keeper-removed fault must fail the droop row.
     - Fault keeper_removed, caught by spec c2_hold_droop in ``signoff run`` (faults check, in CI). The bench ``celement`` holds each disagreeing state for 100 us.

2. Second reading
=================

Later readings of the plan, the specification and the project's own figures raised the cases below. Each was checked against the plan as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Liberty is made from the extracted netlist and Verilog from Liberty, so no view holds the intended function. A mab_c2p_2 drawn with A and P swapped in both CDL and layout passes LVS, and signoff ``logic`` then compares the netlist with a model of itself. The fault c2p_swap would escape the same way.
     - high
     - Each cell gets a hand-written function or statetable, taken from the cell table of the plan, as an input of the Liberty writer. It is never derived from the CDL, the layout or a simulation, and the fault patches never touch it.
     - Each cell has its function source in ``cells/<cell>/cell.toml``. The Liberty writer takes the functions and statetables from it, the characteriser takes its side states from it, and the Verilog writer stops when the Liberty disagrees with it (``tests/test_verilog.py``, a wrong function and a swapped statetable row). Signoff ``logic`` passes on every cell with logic at tt and ss in CI. The fault c2p_swap comes with mab_c2p_2 in the sequencing step.
   * - S2
     - The keeper study compared mab_c2_2's input charge with the largest of maj3_2's over every pin and every level of the other inputs. That took maj3_2's pin C, which the locked row feeds back from X, and states where the output does not switch, so it gave 1.10 where the row's own measure gave 1.42 with 1.005 um and 2.0 um stacks.
     - high
     - The bench drive100 measures the row as stated, on the switching edges of A and B of a maj3_2 with X tied to C, and the keeper study no longer prints an input ratio. The stacks of mab_c2_2 were narrowed to 0.70 um (nfet) and 1.66 um (pfet), and its output inverter took a second nfet finger (Cell sizing, section 1.2). mab_c2r_2 has the same stacks.
     - Spec row c2_2_input_ratio in ``signoff run`` (in CI), and the cross-check of the bench's kit input capacitances against the kit's Liberty in ``make check``. The row read 1.165 at tt and 1.184 at ss, and the project's own row c2r_2_input_ratio 1.173 at tt and 1.193 at ss, in ``signoff sim signoff/mabrik.toml drive100 --corner tt --samples 0`` and the same command with ``--corner ss``, run on commit 14f47b6. ``tests/test_c2.py`` (in CI) holds the drawn stacks of mab_c2_2 to the device table and the chosen sweep point of Cell sizing, section 1.
   * - S3
     - While R holds Q of mab_c2r_2 at 0 with A and B both at 1, the keeper, whose gates are driven from Q, pulls the state node up against both nfet stacks. Sign-off's leakage run gave 20.9 uW at tt in the state ``A&B&R&!Q``, against at most 0.8 nW in every other state of the C-elements, so a counter held in reset with such inputs draws about 20 uW for each stage.
     - medium
     - mab_c2r_2 was redrawn (Cell sizing, section 5). An inverter of R drives a reset pfet that sets the state node high and a series nfet that cuts the nfet stack at its ground end, and the output is the inverter of mab_c2_2. The keeper, driven from Q, then pulls the same way as the reset pfet in every state of reset.
     - Own spec row c2r_2_reset_current at tt and ss in ``signoff run`` (in CI), which read 11630 nA at tt on the cell as first drawn and 0.46 nA at tt and 2.40 nA at ss on the redrawn one, in the run on commit 8c3485b. Every leakage state of mab_c2r_2 in both Liberty files, held under 10 nW at tt and 50 nW at ss by ``tests/test_c2r.py`` (in CI) and against fresh ngspice runs by signoff ``arcs``.

3. Review of the changes after characterisation
===============================================

The plan was changed after characterisation and read again against the project as it stood. The findings on the reset of mab_c2r_2 and on the counter block are given below. T6 on the package is entered with the package split. T4 and T5 on the QA kit are entered with the steps that build their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A keeper driven from the state node's own inverter, with Q a NOR of ``qn`` and R, never resets ``qn``. Set to Q = 1 with A = B = 1, with B then dropped and R held at 1 for 20 ns, the cell showed Q = 0 during reset and Q back at 1.60 V (ss) 20 ns after the release, because ``qn`` stayed at 26 uV.
     - high
     - That fix was ruled out. R sets the state node itself, through the reset pfet of the redrawn mab_c2r_2.
     - The bench ``celement`` resets mab_c2r_2 from Q = 1 with the inputs disagreeing both ways, and with both inputs high, one of which falls before the release, then holds the disagreeing state for 100 us. Spec rows c2r_state_errors and c2r_state_errors_ss over 30 mismatch samples at tt and ss in ``signoff run`` (in CI). A unit case of a lost reset from both inputs high (``c2r_reset_lost_at_ones.txt``) gives 101 state errors.
   * - T2
     - A reset pull-up on ``qn`` beside an uncut nfet stack meets the keeper's condition but draws 184 uA at ss and 309 uA at tt with A = B = R = 1, about 30 times the S3 current. With a series nfet on R-bar in the stack the current falls to 7 nA.
     - medium
     - No state of reset may set a device against an input stack. The series nfet on ``rb`` cuts the nfet stack while the reset pfet sets ``qn``.
     - Own spec row c2r_2_reset_current in each of the four reset states at tt and ss (in CI), and the leakage states of S3.
   * - T3
     - Released with A = B = 1, mab_c2r_2 raises Q, as its statetable says, so a counter stage that sees both inputs high when reset falls would emit a spurious event.
     - medium
     - R to Q is characterised on both edges with the sequencing step, and the counter's testbench checks that no mab_c2r_2 sees A = B = 1 when reset falls.
     - The release check of ``block/counter18_tb.v`` on all six mab_c2r_2 of the counter, in ``make counter-sim`` (in CI), which passed on commit c581730 and again with the C-elements' delays on commit 1e38c89. The R to Q rise ``when`` A&B, and the fall, in signoff ``liberty`` and ``arcs`` at tt and ss (in CI, passed on commit 1e38c89), and OpenSTA times R to Q in ``tests/test_sta.py`` (in CI).
   * - T6
     - The layer order as first written put the benches below layout and characterisation, but the sweep builds layout variants, the cross-check runs the characteriser and the datasheet writer builds cells. The QA kit needs the rule-file loader.
     - low
     - The benches and studies sit on top (``mabrik.studies``), then ``mabrik.characterisation``, then ``mabrik.layout``, then ``mabrik.base`` with the rule-file loader, the corners and the ngspice layer. The QA kit will sit on the base.
     - ``tests/test_layers.py`` (in CI) reads every import of the package and of the layout sources and fails on one that reaches a subpackage above its own, with upward imports planted in files of its own. The characteriser's Liberty writer no longer imports the characteriser or a bench.

4. Review of the own checks after characterisation
==================================================

The project's own checks were read and run again against the characterised library. Three of them were looser than the figure that they judge, and the second source written for the first of them found a fault in the characteriser itself. These findings are numbered V1 to V6, so that the letter U stays with the review of section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The cross-check of pin capacitance held the hand figure within 30 percent, so a Liberty with pin A of mab_inv_4 at 1.6 times its value passed, and a swapped rise and fall capacitance could not be seen on a pin whose two are equal.
     - medium
     - Each edge of every input pin is held within 5 percent of an own deck that carries the pin from rail to rail with a constant current, from every still state of the function source. The hand figure stays a document figure with its own agreement.
     - ``python3 -m mabrik.studies.crosscheck`` in ``make check`` (in CI), and planted Liberty copies in ``tests/test_crosscheck.py`` (Characterisation, section 5).
   * - V2
     - The characteriser started every pin low, so the falling edge of B that switches Q of a C-element (A low, Q high) was never simulated. The Liberty of commit 14f47b6 gave B of mab_c2_2 a fall capacitance of 2.91 fF where that edge takes 3.78 fF, and a timing run would load the driver of B 0.85 fF short.
     - medium
     - The pins of a sequential cell also start high, and each edge keeps the largest charge over all its states.
     - The capacitance rows of U1, which read 0.6 percent for B falling after the change, and a planted copy with the old values, which must miss.
   * - V3
     - The energy cross-check judged the whole supply energy into 0.85 pF, of which C V squared of the load is 98.8 percent, and never read rise_power or fall_power, which sign-off judges only as their sum. An internal energy of zero or double passed.
     - medium
     - rise_power and fall_power of mab_buf_8 at the first point of the table (0.01 ns, 0.5 fF) are each held within 5 percent of an own deck's supply charge less the load's charge.
     - ``python3 -m mabrik.studies.crosscheck`` (in CI), with a swapped and a doubled copy planted in the tests.
   * - V4
     - No own check held max_capacitance to its definition, and the C-elements' 0.45 pF came from a probe run outside the repository.
     - medium
     - ``python3 -m mabrik.studies.maxcap`` holds the larger output slew at max_capacitance at ss within 1.35 to 1.65 ns, from the transition tables of the ss Liberty. Until the C-elements had arcs, their slews came from a committed deck, which went with the sequencing step.
     - ``make cross-check`` (in CI) and ``tests/test_maxcap.py`` with a value 20 percent past the band.
   * - V5
     - The leakage cross-check took the states of both of its sources from the characteriser, so a state applied under the wrong ``when`` agreed with itself.
     - low
     - The transient takes its states from the function source, and the Liberty's leakage of each ``when`` is held against it.
     - ``python3 -m mabrik.studies.crosscheck`` (in CI), with swapped states planted in the tests.
   * - V6
     - R10 and S2 quoted stacks of 0.75 and 1.5 um, the test of mab_c2_2 named an old size point as the drawn one, and Delay at 100 fF left out mab_c2r_2.
     - low
     - The figures were brought to the drawn cells, each naming its run.
     - ``tests/test_c2.py`` holds the drawn sizes to the tables of Cell sizing, section 1, and ``tests/test_readme.py`` the README's sites to the LEF.

5. Review of the changes after the routed counter
=================================================

The plan was changed after the routed counter (the rule for internal met1 and via pads, the speed of the reset path, mab_c2p_2 in the counter, the extracted counter's constraints) and reviewed again. Its finding on the reset path is entered below. The others (U1 to U3 on the internal met1 and the pin rule, U5 on the counter's loop breaks) are entered with the steps that build their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U4
     - The reset path of mab_c2r_2 had a loose target of 1.5 times the A and B delay, and nothing bounded the input of R. The 0.42 um reset pfet fighting the keeper nfet gave an R to Q fall at 100 fF of 2.69 times the mean A and B delay at tt and 2.49 times at ss on the extracted cell.
     - medium
     - R to Q fall at 100 fF is no slower than the mean A and B delay, and R's input is held to 1.25 times the larger input of sky130_fd_sc_hd__maj3_2, as A and B are. The reset pfet was widened to 1.26 um and the nfet of the R inverter to 0.84 um (Cell sizing, section 5.5).
     - Own spec rows c2r_2_reset_delay_ratio and c2r_2_reset_input_ratio at tt and ss in ``signoff run`` (in CI), which read 2.693 and 2.494 on commit 900817c (0.42 um) and 0.829 and 0.836, with input ratios of 0.807 and 0.815, on commit 1a3c477 (1.26 um). Signoff ``arcs`` on the R arcs at tt and ss (in CI).
