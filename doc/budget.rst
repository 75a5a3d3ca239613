.. ----------------------------------------------------------------------------
.. budget.rst   measured CI phase times and the budget
.. ----------------------------------------------------------------------------

==========
CI budget
==========

1. Measured run
===============

CI must end within 60 minutes on a machine with 2 cores. The times below were printed by ``.ci/run`` on a clean clone of commit 2d34e09 with an empty HOME, on an 8-core machine restricted to two cores with ``taskset -c 6,7``. They replace the first estimate of the plan.

The phases of ``.ci/run`` took the following times.

=================  ============  =============================================
Phase              Time (s)      Contents
=================  ============  =============================================
install            17            apt (make), pip (the package, pytest, gdstk)
views              1             GDS, LEF and Magic views of 11 cells
unit tests         104           557 tests, with ngspice runs, extractions and the Magic round trips
signoff            317           ``signoff run signoff/mabrik.toml``, whole
cross-check        9             kit cells of the drive100 run against the kit's Liberty
total              448
=================  ============  =============================================

Sign-off runs its checks side by side, so the phase takes about as long as its slowest check. Each check took the time below in the same run.

=============  ========  ===================================================
Check          Time (s)  State
=============  ========  ===================================================
spec           238       passed, 21 of 21 rows
faults         78        passed, keeper_removed caught by c2_hold_droop
abutment       32        passed
logic          23        open, no Liberty or Verilog yet
drc            16        passed, 11 cells
lvs            10        passed, 11 cells
pex            10        passed, 11 cells
lef            6         passed, 11 cells
original       4         passed, 6 cells with devices
arcs           1         open, no Liberty yet
rebuilt        0         passed, 12 LEF files
lock           0         passed
liberty        0         open, no Liberty yet
routed         0         open, no block yet
=============  ========  ===================================================

The spec check runs the bench ``celement`` 30 times at each of tt and ss. Each run now simulates mab_c2_2 and mab_c2r_2 in one deck, which takes about 2.6 times as long as mab_c2_2 alone, so the check grew from 82 s in the previous measured run (173 s in total, on commit b99efd4). The bench ``drive100`` adds one ngspice run at each corner.

2. Budget
=========

The budget keeps at least 10 percent of the 60 minutes spare. Phases that exist are budgeted from the run above with a wide margin, because the library will grow. Phases that do not exist yet keep the plan's estimate until their first run is measured, and are marked so in the table.

=========================================  ============  ============
Phase                                      Budget (min)  Basis
=========================================  ============  ============
install                                    2             measured
unit tests                                 3             measured
views, extraction and cross-check          2             measured
characterisation                           12            estimate
block place and route                      5             estimate
QA kit                                     3             estimate
counter testbench and extracted run        3             estimate
``signoff run``                            24            estimate
total                                      54
=========================================  ============  ============

A phase that exceeds its budget in a measured run must be brought back under it, or the budget must be rebalanced within the same total, before more cells are added.
