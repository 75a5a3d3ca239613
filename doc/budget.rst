.. ----------------------------------------------------------------------------
.. budget.rst   measured CI phase times and the budget
.. ----------------------------------------------------------------------------

==========
CI budget
==========

1. Measured run
===============

CI must end within 60 minutes on a machine with 2 cores. The times below were printed by ``.ci/run`` on a clean clone of commit f08a88b with an empty HOME, on an 8-core machine restricted to two cores with ``taskset -c 6,7``. They replace the first estimate of the plan.

The phases of ``.ci/run`` took the following times.

=================  ============  =============================================
Phase              Time (s)      Contents
=================  ============  =============================================
install            10            apt (make, iverilog), pip (the package, pytest, gdstk, klayout, tqdm, dask.distributed)
views              1             GDS, LEF and Magic views of 11 cells
extraction         5             ``signoff extract`` of 11 own cells and 4 kit cells
characterisation   958           ``python3 -m mabrik.characterisation.characterize``, 11 cells at tt and ss, the C-elements' arcs included
counter-sim        0             Icarus testbench of the counter, 72 events
block              6             platform, OpenROAD place and route of the counter, GDS merge and figures
unit tests         230           982 tests and 1 expected failure, with ngspice runs, extractions, the Magic round trips, a Dask cluster, the counter testbench variants, the OpenSTA chains and the cross-check's own decks
signoff            487           ``signoff run signoff/mabrik.toml``, whole
cross-check        77            drive100 against the kit's Liberty, the characteriser's second sources and the maxcap check
total              1775
=================  ============  =============================================

Sign-off runs its checks side by side on the two cores, so the phase takes less than the sum of its checks. Each check took the time below in the same run. The spec check holds the bench ``celement`` with 30 mismatch samples at two corners, and the faults check builds and simulates a copy of the project for each fault.

=============  ========  ===================================================
Check          Time (s)  State
=============  ========  ===================================================
spec           288       passed, 26 of 26 rows
faults         198       passed, keeper_removed and c2r_stage_unreset caught
arcs           94        passed, 174 of 174, the C-elements' arcs included
logic          54        passed, 34 of 34
routed         40        passed, the counter block with DRC and LVS
abutment       29        passed
drc            14        passed, 11 cells
lvs            11        passed, 11 cells
pex            11        passed, 11 cells
lef            5         passed, 11 cells
liberty        4         passed, 103 of 103
original       3         passed, 6 cells with devices
rebuilt        3         passed, LEF, Liberty, Verilog and datasheets
lock           0         passed
=============  ========  ===================================================

The characterisation phase now holds the arcs of the C-elements, whose 24 table decks at the two corners took 1085 of its 1907 core-seconds (Characterisation, section 2). Before them it took 330 s in the run on commit 9948883, 196 s on commit 7b5c11b and 244 s on commit 2656d59 on the same two cores, so its time varies by a factor of 1.7 between runs of nearly the same decks. The block phase is short because the counter has 24 logic cells, and the testbench runs in well under a second.

2. Budget
=========

The budget keeps at least 10 percent of the 60 minutes spare. Phases that exist are budgeted from the run above with a margin, because the library will grow. The arcs of the C-elements took characterisation past its former budget of 12 minutes, so the budget was rebalanced within the same total of 51 minutes: characterisation takes 21 minutes, the unit tests and the short phases one minute more each, and the sign-off run, which took 4.2 to 8.1 minutes in the measured runs, gives up 11 of its 23. Phases that do not exist yet keep the plan's estimate until their first run is measured, and are marked so in the table.

=========================================  ============  ============
Phase                                      Budget (min)  Basis
=========================================  ============  ============
install                                    2             measured
unit tests                                 5             measured, 3.8 min
views, extraction and cross-check          3             measured, 1.4 min
characterisation                           21            measured, 16.0 min
block place and route                      2             measured, 6 s
QA kit                                     3             estimate
counter testbench and extracted run        3             testbench measured at 0 s, extracted run estimated
``signoff run``                            12            measured, 8.1 min
total                                      51
=========================================  ============  ============

A phase that exceeds its budget in a measured run must be brought back under it, or the budget must be rebalanced within the same total, before more cells are added.
