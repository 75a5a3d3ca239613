.. ----------------------------------------------------------------------------
.. budget.rst   measured CI phase times and the budget
.. ----------------------------------------------------------------------------

==========
CI budget
==========

1. Measured run
===============

CI must end within 60 minutes on a machine with 2 cores. The times below were printed by ``.ci/run`` on a clean clone of commit c8bc129 with an empty HOME, on an 8-core machine restricted to two cores with ``taskset -c 6,7``. They replace the first estimate of the plan.

The phases of ``.ci/run`` took the following times.

=================  ============  =============================================
Phase              Time (s)      Contents
=================  ============  =============================================
install            9             apt (make, iverilog), pip (the package, pytest, gdstk, klayout, tqdm, dask.distributed)
views              1             GDS, LEF and Magic views of 11 cells
extraction         5             ``signoff extract`` of 11 own cells and 4 kit cells
characterisation   298           ``python3 -m mabrik.characterize``, 11 cells at tt and ss
counter-sim        0             Icarus testbench of the counter, 72 events
block              5             platform, OpenROAD place and route of the counter, GDS merge and figures
unit tests         139           893 tests, with ngspice runs, extractions, the Magic round trips, a Dask cluster, the counter testbench variants and the cross-check's own decks
signoff            254           ``signoff run signoff/mabrik.toml``, whole
cross-check        56            drive100 against the kit's Liberty, the characteriser's second sources and the maxcap check
total              768
=================  ============  =============================================

Sign-off runs its checks side by side on the two cores, so the phase takes less than the sum of its checks. Each check took the time below in the same run. The spec check holds the bench ``celement`` with 30 mismatch samples at two corners, and the faults check builds and simulates a copy of the project for each fault.

=============  ========  ===================================================
Check          Time (s)  State
=============  ========  ===================================================
spec           158       passed, 24 of 24 rows
faults         96        passed, keeper_removed and c2r_stage_unreset caught
arcs           47        open, 130 of 134, the C-elements have no arcs yet
logic          42        passed, 34 of 34
routed         17        passed, the counter block with DRC and LVS
abutment       17        passed
drc            9         passed, 11 cells
lvs            6         passed, 11 cells
pex            6         passed, 11 cells
lef            2         passed, 11 cells
liberty        2         open, 99 of 103, the C-elements have no arcs yet
original       2         passed, 6 cells with devices
rebuilt        1         passed, LEF, Liberty, Verilog and datasheets
lock           0         passed
=============  ========  ===================================================

The characterisation phase is mostly the four arcs of mab_xor2_2 at two corners (Characterisation, section 2). It took 330 s in the run on commit 9948883, 196 s on commit 7b5c11b and 244 s on commit 2656d59 on the same two cores, so its time varies by a factor of 1.7 between runs of nearly the same decks, and the budget keeps that margin. The block phase is short because the counter has 24 logic cells, and the testbench runs in well under a second.

2. Budget
=========

The budget keeps at least 10 percent of the 60 minutes spare. Phases that exist are budgeted from the run above with a wide margin, because the library will grow. Phases that do not exist yet keep the plan's estimate until their first run is measured, and are marked so in the table.

=========================================  ============  ============
Phase                                      Budget (min)  Basis
=========================================  ============  ============
install                                    2             measured
unit tests                                 4             measured, 2.3 min
views, extraction and cross-check          2             measured, 1.0 min
characterisation                           12            measured, 5.0 min (5.5 min on commit 9948883)
block place and route                      2             measured, 5 s
QA kit                                     3             estimate
counter testbench and extracted run        3             testbench measured at 0 s, extracted run estimated
``signoff run``                            23            measured, 4.2 min (5.4 min on commit 9948883)
total                                      51
=========================================  ============  ============

A phase that exceeds its budget in a measured run must be brought back under it, or the budget must be rebalanced within the same total, before more cells are added.
