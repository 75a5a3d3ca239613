.. ----------------------------------------------------------------------------
.. budget.rst   measured CI phase times and the budget
.. ----------------------------------------------------------------------------

==========
CI budget
==========

1. Measured run
===============

CI must end within 60 minutes on a machine with 2 cores. The times below were printed by ``.ci/run`` on a clean clone of commit 9948883 with an empty HOME, on an 8-core machine restricted to two cores with ``taskset -c 6,7``. They replace the first estimate of the plan.

The phases of ``.ci/run`` took the following times.

=================  ============  =============================================
Phase              Time (s)      Contents
=================  ============  =============================================
install            14            apt (make, iverilog), pip (the package, pytest, gdstk, tqdm, dask.distributed)
views              1             GDS, LEF and Magic views of 11 cells
extraction         8             ``signoff extract`` of 11 own cells and 4 kit cells
characterisation   330           ``python3 -m mabrik.characterize``, 11 cells at tt and ss, 653 core-seconds
unit tests         127           683 tests, with ngspice runs, extractions, the Magic round trips and a Dask cluster
signoff            321           ``signoff run signoff/mabrik.toml``, whole
cross-check        35            drive100 against the kit's Liberty, and the characteriser's second sources
total              837
=================  ============  =============================================

Sign-off runs its checks side by side, so the phase takes about as long as its slowest check. Each check took the time below in the same run.

=============  ========  ===================================================
Check          Time (s)  State
=============  ========  ===================================================
spec           238       passed, 21 of 21 rows
arcs           85        open, 130 of 134, the C-elements have no arcs yet
faults         82        passed, keeper_removed caught by c2_hold_droop
logic          57        passed, 34 of 34
abutment       33        passed
drc            12        passed, 11 cells
lvs            8         passed, 11 cells
pex            8         passed, 11 cells
lef            3         passed, 11 cells
liberty        3         open, 99 of 103, the C-elements have no arcs yet
original       2         passed, 6 cells with devices
rebuilt        1         passed, LEF, Liberty, Verilog and datasheets
lock           0         passed
routed         0         open, no block yet
=============  ========  ===================================================

The characterisation phase is mostly the four arcs of mab_xor2_2 at two corners (Characterisation, section 2). The unit tests grew by the Dask cluster test, which characterises mab_inv_4 twice, and by the hand calculation of pin capacitance, which runs ngspice.

2. Budget
=========

The budget keeps at least 10 percent of the 60 minutes spare. Phases that exist are budgeted from the run above with a wide margin, because the library will grow. Phases that do not exist yet keep the plan's estimate until their first run is measured, and are marked so in the table.

=========================================  ============  ============
Phase                                      Budget (min)  Basis
=========================================  ============  ============
install                                    2             measured
unit tests                                 4             measured
views, extraction and cross-check          2             measured
characterisation                           12            measured, 5.5 min
block place and route                      5             estimate
QA kit                                     3             estimate
counter testbench and extracted run        3             estimate
``signoff run``                            23            measured, 5.4 min
total                                      54
=========================================  ============  ============

A phase that exceeds its budget in a measured run must be brought back under it, or the budget must be rebalanced within the same total, before more cells are added.
