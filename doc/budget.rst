.. ----------------------------------------------------------------------------
.. budget.rst   measured CI phase times and the budget
.. ----------------------------------------------------------------------------

==========
CI budget
==========

1. Measured run
===============

CI must end within 60 minutes on a machine with 2 cores. The times below were printed by ``.ci/run`` on a clean clone of commit c42130a with an empty HOME, on this 8-core machine restricted to two cores with ``taskset -c 0,1``. They replace the first estimate of the plan.

The phases of ``.ci/run`` took the following times.

=================  ============  =============================================
Phase              Time (s)      Contents
=================  ============  =============================================
install            12            apt (make), pip (the package, pytest, gdstk)
views              1             GDS and LEF of 6 cells
unit tests         13            116 tests, two ngspice runs and one extraction among them
signoff            15            ``signoff run signoff/mabrik.toml``, whole
total              41
=================  ============  =============================================

Sign-off runs its checks side by side, so the phase takes about as long as its slowest check. Each check took the time below in the same run.

=============  ========  ===================================================
Check          Time (s)  State
=============  ========  ===================================================
abutment       14        passed, 78 junctions in 13 rows
drc            12        passed, 6 cells
lvs            6         passed, 6 cells
pex            6         passed, 6 cells
lef            6         passed, 6 cells
original       5         passed, 1 cell with devices
rebuilt        0         passed, 7 LEF files
lock           0         passed
logic          1         open, no Liberty or Verilog yet
arcs           1         open, no Liberty yet
liberty        1         open, no Liberty yet
spec           0         open, no bench yet
routed         0         open, no block yet
=============  ========  ===================================================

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
