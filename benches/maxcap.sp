* maxcap: output slews of the C-elements into their max_capacitance
* ----------------------------------------------------------------------------
* maxcap.sp   C-element output slews at max_capacitance
* ----------------------------------------------------------------------------

* The models, temperature, netlists and the parameters vdd, ramp, low, high
* and load_<cell> are written ahead of this body by python3 -m mabrik.maxcap,
* so the deck does not run alone.

Vdd vdd 0 {vdd}

* ---- inputs ----------------------------------------------------------------
* B changes last on both edges, so that each output edge follows one input.
*   1 ns   A rises
*   3 ns   B rises, Q rises
*  15 ns   A falls
*  17 ns   B falls, Q falls
Va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 15n {vdd} {15n+ramp} 0)
Vb b 0 pwl(0 0 3n 0 {3n+ramp} {vdd} 17n {vdd} {17n+ramp} 0)

* ---- cells -----------------------------------------------------------------
*        A  B  VGND  VNB  VPB  VPWR  Q
Xc2_2    a  b  0     0    vdd  vdd   q_c2_2   mab_c2_2

*        A  B  R  VGND  VNB  VPB  VPWR  Q
Xc2r_2   a  b  0  0     0    vdd  vdd   q_c2r_2  mab_c2r_2

Cc2_2    q_c2_2   0  {load_c2_2}
Cc2r_2   q_c2r_2  0  {load_c2r_2}

* ---- measures --------------------------------------------------------------
* The levels 50 ps before each edge of B and before the end show that Q
* held while A alone moved, and settled after each of its own edges.
.meas tran c2_2_start  find v(q_c2_2) at=2.95n
.meas tran c2_2_rise   trig v(q_c2_2) val={low} rise=1 td=3n targ v(q_c2_2) val={high} rise=1 td=3n
.meas tran c2_2_high   find v(q_c2_2) at=16.95n
.meas tran c2_2_fall   trig v(q_c2_2) val={high} fall=1 td=17n targ v(q_c2_2) val={low} fall=1 td=17n
.meas tran c2_2_low    find v(q_c2_2) at=28.95n

.meas tran c2r_2_start find v(q_c2r_2) at=2.95n
.meas tran c2r_2_rise  trig v(q_c2r_2) val={low} rise=1 td=3n targ v(q_c2r_2) val={high} rise=1 td=3n
.meas tran c2r_2_high  find v(q_c2r_2) at=16.95n
.meas tran c2r_2_fall  trig v(q_c2r_2) val={high} fall=1 td=17n targ v(q_c2r_2) val={low} fall=1 td=17n
.meas tran c2r_2_low   find v(q_c2r_2) at=28.95n

.tran 2p 29n 0 5p

.end
