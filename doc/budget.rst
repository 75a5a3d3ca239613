.. ----------------------------------------------------------------------------
.. budget.rst   measured CI phase times and the budget
.. ----------------------------------------------------------------------------

==========
CI budget
==========

1. Measured run
===============

CI must end within 60 minutes on a machine with 2 cores. The times below were printed by ``.ci/run`` on a clean clone of commit b99efd4 with an empty HOME, on an 8-core machine restricted to two cores with ``taskset -c 0,1``. They replace the first estimate of the plan.

The phases of ``.ci/run`` took the following times.

=================  ============  =============================================
Phase              Time (s)      Contents
=================  ============  =============================================
install            14            apt (make), pip (the package, pytest, gdstk)
views              0             GDS, LEF and Magic views of 9 cells
unit tests         45            325 tests, with ngspice runs, extractions and the Magic round trips
signoff            114           ``signoff run signoff/mabrik.toml``, whole
total              173
=================  ============  =============================================

Sign-off runs its checks side by side, so the phase takes about as long as its slowest check. Each check took the time below in the same run.

=============  ========  ===================================================
Check          Time (s)  State
=============  ========  ===================================================
spec           82        open, 9 of 19 rows pass; the rows of mab_c2r_2 and the bench drive100 are not built
faults         30        passed, keeper_removed caught by c2_hold_droop
abutment       23        passed
logic          15        open, no Liberty or Verilog yet
drc            13        passed, 9 cells
lvs            8         passed, 9 cells
pex            8         passed, 9 cells
lef            4         passed, 9 cells
original       3         passed, 4 cells with devices
rebuilt        0         passed, 10 LEF files
lock           0         passed
arcs           0         open, no Liberty yet
liberty        1         open, no Liberty yet
routed         0         open, no block yet
=============  ========  ===================================================

The spec check runs the bench ``celement`` 30 times at each of tt and ss, each an ngspice run of about 2 s.

2. Budget
=========

The budget keeps at least 10 percent of the 60 minutes spare. Phases that exist are budgeted from the run above with a wide margin, because the library will grow. Phases that do not exist yet keep the plan's estimate until their first run is measured, and are marked so in the table.

=========================================  ============  ============
Phase                                      Budget (min)  Basis
=========================================  ============  ============
install                                    2             measured
unit tests                                 3             measured
views and extraction                       2             measured
characterisation                           12            estimate
block place and route                      5             estimate
QA kit                                     3             estimate
counter testbench and extracted run        3             estimate
``signoff run``                            24            estimate
total                                      54
=========================================  ============  ============

A phase that exceeds its budget in a measured run must be brought back under it, or the budget must be rebalanced within the same total, before more cells are added.
