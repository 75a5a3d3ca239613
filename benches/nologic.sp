* ----------------------------------------------------------------------------
* nologic.sp   supply current of the cells with no logic
* ----------------------------------------------------------------------------

* ---- cells -----------------------------------------------------------------
* One source for each cell keeps the currents apart.
Vtap_1  vpwr_tap_1  0  {vdd}
Vfill_1 vpwr_fill_1 0  {vdd}
Vfill_2 vpwr_fill_2 0  {vdd}
Vfill_4 vpwr_fill_4 0  {vdd}
Vfill_8 vpwr_fill_8 0  {vdd}

Xtap_1  0    vpwr_tap_1                 mab_tap_1
Xfill_1 0 0  vpwr_fill_1 vpwr_fill_1    mab_fill_1
Xfill_2 0 0  vpwr_fill_2 vpwr_fill_2    mab_fill_2
Xfill_4 0 0  vpwr_fill_4 vpwr_fill_4    mab_fill_4
Xfill_8 0 0  vpwr_fill_8 vpwr_fill_8    mab_fill_8

* ---- supply current in nA --------------------------------------------------
* The magnitude is printed, so that a current of either sign is judged against
* the limit and never passes by being negative.
.control
op
let tap_1_leak_na  = abs(i(vtap_1))  * 1e9
let fill_1_leak_na = abs(i(vfill_1)) * 1e9
let fill_2_leak_na = abs(i(vfill_2)) * 1e9
let fill_4_leak_na = abs(i(vfill_4)) * 1e9
let fill_8_leak_na = abs(i(vfill_8)) * 1e9
print tap_1_leak_na fill_1_leak_na fill_2_leak_na fill_4_leak_na fill_8_leak_na
.endc

.end
