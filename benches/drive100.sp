* drive100: own cells beside sky130_fd_sc_hd cells at 100 fF
* ----------------------------------------------------------------------------
* drive100.sp   written by the drive100 bench of mabrik (make decks); not edited by hand
* ----------------------------------------------------------------------------

* Every cell has its own supply and input sources, so that the charge of each
* input and the energy of each cell are measured apart.

* ---- mab_inv_4 -------------------------------------------------------------
Vvpwr_inv_4_own vpwr_inv_4_own 0 {vdd}
Va_inv_4_own a_inv_4_own 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 7.000000e-09 {vdd} 7.166667e-09 0)
Xinv_4_own a_inv_4_own 0 0 vpwr_inv_4_own vpwr_inv_4_own out_inv_4_own mab_inv_4
Cinv_4_own out_inv_4_own 0 100f

* ---- sky130_fd_sc_hd__inv_4 ------------------------------------------------
Vvpwr_inv_4_kit vpwr_inv_4_kit 0 {vdd}
Va_inv_4_kit a_inv_4_kit 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 7.000000e-09 {vdd} 7.166667e-09 0)
Xinv_4_kit a_inv_4_kit 0 0 vpwr_inv_4_kit vpwr_inv_4_kit out_inv_4_kit sky130_fd_sc_hd__inv_4
Cinv_4_kit out_inv_4_kit 0 100f

* ---- mab_buf_8 -------------------------------------------------------------
Vvpwr_buf_8_own vpwr_buf_8_own 0 {vdd}
Va_buf_8_own a_buf_8_own 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 7.000000e-09 {vdd} 7.166667e-09 0)
Xbuf_8_own a_buf_8_own 0 0 vpwr_buf_8_own vpwr_buf_8_own out_buf_8_own mab_buf_8
Cbuf_8_own out_buf_8_own 0 100f

* ---- sky130_fd_sc_hd__buf_8 ------------------------------------------------
Vvpwr_buf_8_kit vpwr_buf_8_kit 0 {vdd}
Va_buf_8_kit a_buf_8_kit 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 7.000000e-09 {vdd} 7.166667e-09 0)
Xbuf_8_kit a_buf_8_kit 0 0 vpwr_buf_8_kit vpwr_buf_8_kit out_buf_8_kit sky130_fd_sc_hd__buf_8
Cbuf_8_kit out_buf_8_kit 0 100f

* ---- mab_xor2_2 ------------------------------------------------------------
Vvpwr_xor2_2_own vpwr_xor2_2_own 0 {vdd}
Va_xor2_2_own a_xor2_2_own 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 1.900000e-08 {vdd} 1.916667e-08 0 3.100000e-08 0 3.116667e-08 {vdd} 3.700000e-08 {vdd} 3.716667e-08 0)
Vb_xor2_2_own b_xor2_2_own 0 pwl(0 0 7.000000e-09 0 7.166667e-09 {vdd} 1.300000e-08 {vdd} 1.316667e-08 0 2.500000e-08 0 2.516667e-08 {vdd} 4.300000e-08 {vdd} 4.316667e-08 0)
Xxor2_2_own a_xor2_2_own b_xor2_2_own 0 0 vpwr_xor2_2_own vpwr_xor2_2_own out_xor2_2_own mab_xor2_2
Cxor2_2_own out_xor2_2_own 0 100f

* ---- sky130_fd_sc_hd__xor2_2 -----------------------------------------------
Vvpwr_xor2_2_kit vpwr_xor2_2_kit 0 {vdd}
Va_xor2_2_kit a_xor2_2_kit 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 1.900000e-08 {vdd} 1.916667e-08 0 3.100000e-08 0 3.116667e-08 {vdd} 3.700000e-08 {vdd} 3.716667e-08 0)
Vb_xor2_2_kit b_xor2_2_kit 0 pwl(0 0 7.000000e-09 0 7.166667e-09 {vdd} 1.300000e-08 {vdd} 1.316667e-08 0 2.500000e-08 0 2.516667e-08 {vdd} 4.300000e-08 {vdd} 4.316667e-08 0)
Xxor2_2_kit a_xor2_2_kit b_xor2_2_kit 0 0 vpwr_xor2_2_kit vpwr_xor2_2_kit out_xor2_2_kit sky130_fd_sc_hd__xor2_2
Cxor2_2_kit out_xor2_2_kit 0 100f

* ---- mab_c2_2 --------------------------------------------------------------
Vvpwr_c2_2_own vpwr_c2_2_own 0 {vdd}
Va_c2_2_own a_c2_2_own 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 1.300000e-08 {vdd} 1.316667e-08 0 3.100000e-08 0 3.116667e-08 {vdd} 4.300000e-08 {vdd} 4.316667e-08 0)
Vb_c2_2_own b_c2_2_own 0 pwl(0 0 7.000000e-09 0 7.166667e-09 {vdd} 1.900000e-08 {vdd} 1.916667e-08 0 2.500000e-08 0 2.516667e-08 {vdd} 3.700000e-08 {vdd} 3.716667e-08 0)
Xc2_2_own a_c2_2_own b_c2_2_own 0 0 vpwr_c2_2_own vpwr_c2_2_own out_c2_2_own mab_c2_2
Cc2_2_own out_c2_2_own 0 100f

* ---- sky130_fd_sc_hd__maj3_2 -----------------------------------------------
Vvpwr_c2_2_kit vpwr_c2_2_kit 0 {vdd}
Va_c2_2_kit a_c2_2_kit 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 1.300000e-08 {vdd} 1.316667e-08 0 3.100000e-08 0 3.116667e-08 {vdd} 4.300000e-08 {vdd} 4.316667e-08 0)
Vb_c2_2_kit b_c2_2_kit 0 pwl(0 0 7.000000e-09 0 7.166667e-09 {vdd} 1.900000e-08 {vdd} 1.916667e-08 0 2.500000e-08 0 2.516667e-08 {vdd} 3.700000e-08 {vdd} 3.716667e-08 0)
Xc2_2_kit a_c2_2_kit b_c2_2_kit out_c2_2_kit 0 0 vpwr_c2_2_kit vpwr_c2_2_kit out_c2_2_kit sky130_fd_sc_hd__maj3_2
Cc2_2_kit out_c2_2_kit 0 100f

* ---- mab_c2r_2 -------------------------------------------------------------
Vvpwr_c2r_2_own vpwr_c2r_2_own 0 {vdd}
Va_c2r_2_own a_c2r_2_own 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 1.300000e-08 {vdd} 1.316667e-08 0 3.100000e-08 0 3.116667e-08 {vdd} 4.300000e-08 {vdd} 4.316667e-08 0)
Vb_c2r_2_own b_c2r_2_own 0 pwl(0 0 7.000000e-09 0 7.166667e-09 {vdd} 1.900000e-08 {vdd} 1.916667e-08 0 2.500000e-08 0 2.516667e-08 {vdd} 3.700000e-08 {vdd} 3.716667e-08 0)
Xc2r_2_own a_c2r_2_own b_c2r_2_own 0 0 0 vpwr_c2r_2_own vpwr_c2r_2_own out_c2r_2_own mab_c2r_2
Cc2r_2_own out_c2r_2_own 0 100f

* ---- sky130_fd_sc_hd__maj3_2 -----------------------------------------------
Vvpwr_c2r_2_kit vpwr_c2r_2_kit 0 {vdd}
Va_c2r_2_kit a_c2r_2_kit 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 1.300000e-08 {vdd} 1.316667e-08 0 3.100000e-08 0 3.116667e-08 {vdd} 4.300000e-08 {vdd} 4.316667e-08 0)
Vb_c2r_2_kit b_c2r_2_kit 0 pwl(0 0 7.000000e-09 0 7.166667e-09 {vdd} 1.900000e-08 {vdd} 1.916667e-08 0 2.500000e-08 0 2.516667e-08 {vdd} 3.700000e-08 {vdd} 3.716667e-08 0)
Xc2r_2_kit a_c2r_2_kit b_c2r_2_kit out_c2r_2_kit 0 0 vpwr_c2r_2_kit vpwr_c2r_2_kit out_c2r_2_kit sky130_fd_sc_hd__maj3_2
Cc2r_2_kit out_c2r_2_kit 0 100f

* ---- mab_c2r_2, R switched -------------------------------------------------
Vvpwr_c2r_2_reset vpwr_c2r_2_reset 0 {vdd}
Va_c2r_2_reset a_c2r_2_reset 0 pwl(0 {vdd} 3.700000e-08 {vdd} 3.716667e-08 0)
Vb_c2r_2_reset b_c2r_2_reset 0 pwl(0 {vdd} 1.300000e-08 {vdd} 1.316667e-08 0 3.100000e-08 0 3.116667e-08 {vdd})
Vr_c2r_2_reset r_c2r_2_reset 0 pwl(0 0 1.000000e-09 0 1.166667e-09 {vdd} 7.000000e-09 {vdd} 7.166667e-09 0 1.900000e-08 0 1.916667e-08 {vdd} 2.500000e-08 {vdd} 2.516667e-08 0 4.300000e-08 0 4.316667e-08 {vdd})
Xc2r_2_reset a_c2r_2_reset b_c2r_2_reset r_c2r_2_reset 0 0 vpwr_c2r_2_reset vpwr_c2r_2_reset out_c2r_2_reset mab_c2r_2
Cc2r_2_reset out_c2r_2_reset 0 100f

* ---- measures --------------------------------------------------------------
.meas tran inv_4_own_d1 trig v(a_inv_4_own) val={vdd/2} rise=1 td=1.000000e-09 targ v(out_inv_4_own) val={vdd/2} fall=1 td=1.000000e-09
.meas tran inv_4_own_s1 trig v(out_inv_4_own) val={0.8*vdd} fall=1 td=1.000000e-09 targ v(out_inv_4_own) val={0.2*vdd} fall=1 td=1.000000e-09
.meas tran inv_4_own_q1 integ i(va_inv_4_own) from=1.000000e-09 to=7.000000e-09
.meas tran inv_4_own_d2 trig v(a_inv_4_own) val={vdd/2} fall=1 td=7.000000e-09 targ v(out_inv_4_own) val={vdd/2} rise=1 td=7.000000e-09
.meas tran inv_4_own_s2 trig v(out_inv_4_own) val={0.2*vdd} rise=1 td=7.000000e-09 targ v(out_inv_4_own) val={0.8*vdd} rise=1 td=7.000000e-09
.meas tran inv_4_own_q2 integ i(va_inv_4_own) from=7.000000e-09 to=1.300000e-08
.meas tran inv_4_own_supply integ i(vvpwr_inv_4_own) from=1.000000e-09 to=1.300000e-08
.meas tran inv_4_kit_d1 trig v(a_inv_4_kit) val={vdd/2} rise=1 td=1.000000e-09 targ v(out_inv_4_kit) val={vdd/2} fall=1 td=1.000000e-09
.meas tran inv_4_kit_s1 trig v(out_inv_4_kit) val={0.8*vdd} fall=1 td=1.000000e-09 targ v(out_inv_4_kit) val={0.2*vdd} fall=1 td=1.000000e-09
.meas tran inv_4_kit_q1 integ i(va_inv_4_kit) from=1.000000e-09 to=7.000000e-09
.meas tran inv_4_kit_d2 trig v(a_inv_4_kit) val={vdd/2} fall=1 td=7.000000e-09 targ v(out_inv_4_kit) val={vdd/2} rise=1 td=7.000000e-09
.meas tran inv_4_kit_s2 trig v(out_inv_4_kit) val={0.2*vdd} rise=1 td=7.000000e-09 targ v(out_inv_4_kit) val={0.8*vdd} rise=1 td=7.000000e-09
.meas tran inv_4_kit_q2 integ i(va_inv_4_kit) from=7.000000e-09 to=1.300000e-08
.meas tran inv_4_kit_supply integ i(vvpwr_inv_4_kit) from=1.000000e-09 to=1.300000e-08
.meas tran buf_8_own_d1 trig v(a_buf_8_own) val={vdd/2} rise=1 td=1.000000e-09 targ v(out_buf_8_own) val={vdd/2} rise=1 td=1.000000e-09
.meas tran buf_8_own_s1 trig v(out_buf_8_own) val={0.2*vdd} rise=1 td=1.000000e-09 targ v(out_buf_8_own) val={0.8*vdd} rise=1 td=1.000000e-09
.meas tran buf_8_own_q1 integ i(va_buf_8_own) from=1.000000e-09 to=7.000000e-09
.meas tran buf_8_own_d2 trig v(a_buf_8_own) val={vdd/2} fall=1 td=7.000000e-09 targ v(out_buf_8_own) val={vdd/2} fall=1 td=7.000000e-09
.meas tran buf_8_own_s2 trig v(out_buf_8_own) val={0.8*vdd} fall=1 td=7.000000e-09 targ v(out_buf_8_own) val={0.2*vdd} fall=1 td=7.000000e-09
.meas tran buf_8_own_q2 integ i(va_buf_8_own) from=7.000000e-09 to=1.300000e-08
.meas tran buf_8_own_supply integ i(vvpwr_buf_8_own) from=1.000000e-09 to=1.300000e-08
.meas tran buf_8_kit_d1 trig v(a_buf_8_kit) val={vdd/2} rise=1 td=1.000000e-09 targ v(out_buf_8_kit) val={vdd/2} rise=1 td=1.000000e-09
.meas tran buf_8_kit_s1 trig v(out_buf_8_kit) val={0.2*vdd} rise=1 td=1.000000e-09 targ v(out_buf_8_kit) val={0.8*vdd} rise=1 td=1.000000e-09
.meas tran buf_8_kit_q1 integ i(va_buf_8_kit) from=1.000000e-09 to=7.000000e-09
.meas tran buf_8_kit_d2 trig v(a_buf_8_kit) val={vdd/2} fall=1 td=7.000000e-09 targ v(out_buf_8_kit) val={vdd/2} fall=1 td=7.000000e-09
.meas tran buf_8_kit_s2 trig v(out_buf_8_kit) val={0.8*vdd} fall=1 td=7.000000e-09 targ v(out_buf_8_kit) val={0.2*vdd} fall=1 td=7.000000e-09
.meas tran buf_8_kit_q2 integ i(va_buf_8_kit) from=7.000000e-09 to=1.300000e-08
.meas tran buf_8_kit_supply integ i(vvpwr_buf_8_kit) from=1.000000e-09 to=1.300000e-08
.meas tran xor2_2_own_d1 trig v(a_xor2_2_own) val={vdd/2} rise=1 td=1.000000e-09 targ v(out_xor2_2_own) val={vdd/2} rise=1 td=1.000000e-09
.meas tran xor2_2_own_s1 trig v(out_xor2_2_own) val={0.2*vdd} rise=1 td=1.000000e-09 targ v(out_xor2_2_own) val={0.8*vdd} rise=1 td=1.000000e-09
.meas tran xor2_2_own_q1 integ i(va_xor2_2_own) from=1.000000e-09 to=7.000000e-09
.meas tran xor2_2_own_d2 trig v(b_xor2_2_own) val={vdd/2} rise=1 td=7.000000e-09 targ v(out_xor2_2_own) val={vdd/2} fall=1 td=7.000000e-09
.meas tran xor2_2_own_s2 trig v(out_xor2_2_own) val={0.8*vdd} fall=1 td=7.000000e-09 targ v(out_xor2_2_own) val={0.2*vdd} fall=1 td=7.000000e-09
.meas tran xor2_2_own_q2 integ i(vb_xor2_2_own) from=7.000000e-09 to=1.300000e-08
.meas tran xor2_2_own_d3 trig v(b_xor2_2_own) val={vdd/2} fall=1 td=1.300000e-08 targ v(out_xor2_2_own) val={vdd/2} rise=1 td=1.300000e-08
.meas tran xor2_2_own_s3 trig v(out_xor2_2_own) val={0.2*vdd} rise=1 td=1.300000e-08 targ v(out_xor2_2_own) val={0.8*vdd} rise=1 td=1.300000e-08
.meas tran xor2_2_own_q3 integ i(vb_xor2_2_own) from=1.300000e-08 to=1.900000e-08
.meas tran xor2_2_own_d4 trig v(a_xor2_2_own) val={vdd/2} fall=1 td=1.900000e-08 targ v(out_xor2_2_own) val={vdd/2} fall=1 td=1.900000e-08
.meas tran xor2_2_own_s4 trig v(out_xor2_2_own) val={0.8*vdd} fall=1 td=1.900000e-08 targ v(out_xor2_2_own) val={0.2*vdd} fall=1 td=1.900000e-08
.meas tran xor2_2_own_q4 integ i(va_xor2_2_own) from=1.900000e-08 to=2.500000e-08
.meas tran xor2_2_own_d5 trig v(b_xor2_2_own) val={vdd/2} rise=1 td=2.500000e-08 targ v(out_xor2_2_own) val={vdd/2} rise=1 td=2.500000e-08
.meas tran xor2_2_own_s5 trig v(out_xor2_2_own) val={0.2*vdd} rise=1 td=2.500000e-08 targ v(out_xor2_2_own) val={0.8*vdd} rise=1 td=2.500000e-08
.meas tran xor2_2_own_q5 integ i(vb_xor2_2_own) from=2.500000e-08 to=3.100000e-08
.meas tran xor2_2_own_d6 trig v(a_xor2_2_own) val={vdd/2} rise=1 td=3.100000e-08 targ v(out_xor2_2_own) val={vdd/2} fall=1 td=3.100000e-08
.meas tran xor2_2_own_s6 trig v(out_xor2_2_own) val={0.8*vdd} fall=1 td=3.100000e-08 targ v(out_xor2_2_own) val={0.2*vdd} fall=1 td=3.100000e-08
.meas tran xor2_2_own_q6 integ i(va_xor2_2_own) from=3.100000e-08 to=3.700000e-08
.meas tran xor2_2_own_d7 trig v(a_xor2_2_own) val={vdd/2} fall=1 td=3.700000e-08 targ v(out_xor2_2_own) val={vdd/2} rise=1 td=3.700000e-08
.meas tran xor2_2_own_s7 trig v(out_xor2_2_own) val={0.2*vdd} rise=1 td=3.700000e-08 targ v(out_xor2_2_own) val={0.8*vdd} rise=1 td=3.700000e-08
.meas tran xor2_2_own_q7 integ i(va_xor2_2_own) from=3.700000e-08 to=4.300000e-08
.meas tran xor2_2_own_d8 trig v(b_xor2_2_own) val={vdd/2} fall=1 td=4.300000e-08 targ v(out_xor2_2_own) val={vdd/2} fall=1 td=4.300000e-08
.meas tran xor2_2_own_s8 trig v(out_xor2_2_own) val={0.8*vdd} fall=1 td=4.300000e-08 targ v(out_xor2_2_own) val={0.2*vdd} fall=1 td=4.300000e-08
.meas tran xor2_2_own_q8 integ i(vb_xor2_2_own) from=4.300000e-08 to=4.900000e-08
.meas tran xor2_2_own_supply integ i(vvpwr_xor2_2_own) from=1.000000e-09 to=4.900000e-08
.meas tran xor2_2_kit_d1 trig v(a_xor2_2_kit) val={vdd/2} rise=1 td=1.000000e-09 targ v(out_xor2_2_kit) val={vdd/2} rise=1 td=1.000000e-09
.meas tran xor2_2_kit_s1 trig v(out_xor2_2_kit) val={0.2*vdd} rise=1 td=1.000000e-09 targ v(out_xor2_2_kit) val={0.8*vdd} rise=1 td=1.000000e-09
.meas tran xor2_2_kit_q1 integ i(va_xor2_2_kit) from=1.000000e-09 to=7.000000e-09
.meas tran xor2_2_kit_d2 trig v(b_xor2_2_kit) val={vdd/2} rise=1 td=7.000000e-09 targ v(out_xor2_2_kit) val={vdd/2} fall=1 td=7.000000e-09
.meas tran xor2_2_kit_s2 trig v(out_xor2_2_kit) val={0.8*vdd} fall=1 td=7.000000e-09 targ v(out_xor2_2_kit) val={0.2*vdd} fall=1 td=7.000000e-09
.meas tran xor2_2_kit_q2 integ i(vb_xor2_2_kit) from=7.000000e-09 to=1.300000e-08
.meas tran xor2_2_kit_d3 trig v(b_xor2_2_kit) val={vdd/2} fall=1 td=1.300000e-08 targ v(out_xor2_2_kit) val={vdd/2} rise=1 td=1.300000e-08
.meas tran xor2_2_kit_s3 trig v(out_xor2_2_kit) val={0.2*vdd} rise=1 td=1.300000e-08 targ v(out_xor2_2_kit) val={0.8*vdd} rise=1 td=1.300000e-08
.meas tran xor2_2_kit_q3 integ i(vb_xor2_2_kit) from=1.300000e-08 to=1.900000e-08
.meas tran xor2_2_kit_d4 trig v(a_xor2_2_kit) val={vdd/2} fall=1 td=1.900000e-08 targ v(out_xor2_2_kit) val={vdd/2} fall=1 td=1.900000e-08
.meas tran xor2_2_kit_s4 trig v(out_xor2_2_kit) val={0.8*vdd} fall=1 td=1.900000e-08 targ v(out_xor2_2_kit) val={0.2*vdd} fall=1 td=1.900000e-08
.meas tran xor2_2_kit_q4 integ i(va_xor2_2_kit) from=1.900000e-08 to=2.500000e-08
.meas tran xor2_2_kit_d5 trig v(b_xor2_2_kit) val={vdd/2} rise=1 td=2.500000e-08 targ v(out_xor2_2_kit) val={vdd/2} rise=1 td=2.500000e-08
.meas tran xor2_2_kit_s5 trig v(out_xor2_2_kit) val={0.2*vdd} rise=1 td=2.500000e-08 targ v(out_xor2_2_kit) val={0.8*vdd} rise=1 td=2.500000e-08
.meas tran xor2_2_kit_q5 integ i(vb_xor2_2_kit) from=2.500000e-08 to=3.100000e-08
.meas tran xor2_2_kit_d6 trig v(a_xor2_2_kit) val={vdd/2} rise=1 td=3.100000e-08 targ v(out_xor2_2_kit) val={vdd/2} fall=1 td=3.100000e-08
.meas tran xor2_2_kit_s6 trig v(out_xor2_2_kit) val={0.8*vdd} fall=1 td=3.100000e-08 targ v(out_xor2_2_kit) val={0.2*vdd} fall=1 td=3.100000e-08
.meas tran xor2_2_kit_q6 integ i(va_xor2_2_kit) from=3.100000e-08 to=3.700000e-08
.meas tran xor2_2_kit_d7 trig v(a_xor2_2_kit) val={vdd/2} fall=1 td=3.700000e-08 targ v(out_xor2_2_kit) val={vdd/2} rise=1 td=3.700000e-08
.meas tran xor2_2_kit_s7 trig v(out_xor2_2_kit) val={0.2*vdd} rise=1 td=3.700000e-08 targ v(out_xor2_2_kit) val={0.8*vdd} rise=1 td=3.700000e-08
.meas tran xor2_2_kit_q7 integ i(va_xor2_2_kit) from=3.700000e-08 to=4.300000e-08
.meas tran xor2_2_kit_d8 trig v(b_xor2_2_kit) val={vdd/2} fall=1 td=4.300000e-08 targ v(out_xor2_2_kit) val={vdd/2} fall=1 td=4.300000e-08
.meas tran xor2_2_kit_s8 trig v(out_xor2_2_kit) val={0.8*vdd} fall=1 td=4.300000e-08 targ v(out_xor2_2_kit) val={0.2*vdd} fall=1 td=4.300000e-08
.meas tran xor2_2_kit_q8 integ i(vb_xor2_2_kit) from=4.300000e-08 to=4.900000e-08
.meas tran xor2_2_kit_supply integ i(vvpwr_xor2_2_kit) from=1.000000e-09 to=4.900000e-08
.meas tran c2_2_own_d2 trig v(b_c2_2_own) val={vdd/2} rise=1 td=7.000000e-09 targ v(out_c2_2_own) val={vdd/2} rise=1 td=7.000000e-09
.meas tran c2_2_own_s2 trig v(out_c2_2_own) val={0.2*vdd} rise=1 td=7.000000e-09 targ v(out_c2_2_own) val={0.8*vdd} rise=1 td=7.000000e-09
.meas tran c2_2_own_q2 integ i(vb_c2_2_own) from=7.000000e-09 to=1.300000e-08
.meas tran c2_2_own_d4 trig v(b_c2_2_own) val={vdd/2} fall=1 td=1.900000e-08 targ v(out_c2_2_own) val={vdd/2} fall=1 td=1.900000e-08
.meas tran c2_2_own_s4 trig v(out_c2_2_own) val={0.8*vdd} fall=1 td=1.900000e-08 targ v(out_c2_2_own) val={0.2*vdd} fall=1 td=1.900000e-08
.meas tran c2_2_own_q4 integ i(vb_c2_2_own) from=1.900000e-08 to=2.500000e-08
.meas tran c2_2_own_d6 trig v(a_c2_2_own) val={vdd/2} rise=1 td=3.100000e-08 targ v(out_c2_2_own) val={vdd/2} rise=1 td=3.100000e-08
.meas tran c2_2_own_s6 trig v(out_c2_2_own) val={0.2*vdd} rise=1 td=3.100000e-08 targ v(out_c2_2_own) val={0.8*vdd} rise=1 td=3.100000e-08
.meas tran c2_2_own_q6 integ i(va_c2_2_own) from=3.100000e-08 to=3.700000e-08
.meas tran c2_2_own_d8 trig v(a_c2_2_own) val={vdd/2} fall=1 td=4.300000e-08 targ v(out_c2_2_own) val={vdd/2} fall=1 td=4.300000e-08
.meas tran c2_2_own_s8 trig v(out_c2_2_own) val={0.8*vdd} fall=1 td=4.300000e-08 targ v(out_c2_2_own) val={0.2*vdd} fall=1 td=4.300000e-08
.meas tran c2_2_own_q8 integ i(va_c2_2_own) from=4.300000e-08 to=4.900000e-08
.meas tran c2_2_own_supply integ i(vvpwr_c2_2_own) from=1.000000e-09 to=4.900000e-08
.meas tran c2_2_kit_d2 trig v(b_c2_2_kit) val={vdd/2} rise=1 td=7.000000e-09 targ v(out_c2_2_kit) val={vdd/2} rise=1 td=7.000000e-09
.meas tran c2_2_kit_s2 trig v(out_c2_2_kit) val={0.2*vdd} rise=1 td=7.000000e-09 targ v(out_c2_2_kit) val={0.8*vdd} rise=1 td=7.000000e-09
.meas tran c2_2_kit_q2 integ i(vb_c2_2_kit) from=7.000000e-09 to=1.300000e-08
.meas tran c2_2_kit_d4 trig v(b_c2_2_kit) val={vdd/2} fall=1 td=1.900000e-08 targ v(out_c2_2_kit) val={vdd/2} fall=1 td=1.900000e-08
.meas tran c2_2_kit_s4 trig v(out_c2_2_kit) val={0.8*vdd} fall=1 td=1.900000e-08 targ v(out_c2_2_kit) val={0.2*vdd} fall=1 td=1.900000e-08
.meas tran c2_2_kit_q4 integ i(vb_c2_2_kit) from=1.900000e-08 to=2.500000e-08
.meas tran c2_2_kit_d6 trig v(a_c2_2_kit) val={vdd/2} rise=1 td=3.100000e-08 targ v(out_c2_2_kit) val={vdd/2} rise=1 td=3.100000e-08
.meas tran c2_2_kit_s6 trig v(out_c2_2_kit) val={0.2*vdd} rise=1 td=3.100000e-08 targ v(out_c2_2_kit) val={0.8*vdd} rise=1 td=3.100000e-08
.meas tran c2_2_kit_q6 integ i(va_c2_2_kit) from=3.100000e-08 to=3.700000e-08
.meas tran c2_2_kit_d8 trig v(a_c2_2_kit) val={vdd/2} fall=1 td=4.300000e-08 targ v(out_c2_2_kit) val={vdd/2} fall=1 td=4.300000e-08
.meas tran c2_2_kit_s8 trig v(out_c2_2_kit) val={0.8*vdd} fall=1 td=4.300000e-08 targ v(out_c2_2_kit) val={0.2*vdd} fall=1 td=4.300000e-08
.meas tran c2_2_kit_q8 integ i(va_c2_2_kit) from=4.300000e-08 to=4.900000e-08
.meas tran c2_2_kit_supply integ i(vvpwr_c2_2_kit) from=1.000000e-09 to=4.900000e-08
.meas tran c2r_2_own_d2 trig v(b_c2r_2_own) val={vdd/2} rise=1 td=7.000000e-09 targ v(out_c2r_2_own) val={vdd/2} rise=1 td=7.000000e-09
.meas tran c2r_2_own_s2 trig v(out_c2r_2_own) val={0.2*vdd} rise=1 td=7.000000e-09 targ v(out_c2r_2_own) val={0.8*vdd} rise=1 td=7.000000e-09
.meas tran c2r_2_own_q2 integ i(vb_c2r_2_own) from=7.000000e-09 to=1.300000e-08
.meas tran c2r_2_own_d4 trig v(b_c2r_2_own) val={vdd/2} fall=1 td=1.900000e-08 targ v(out_c2r_2_own) val={vdd/2} fall=1 td=1.900000e-08
.meas tran c2r_2_own_s4 trig v(out_c2r_2_own) val={0.8*vdd} fall=1 td=1.900000e-08 targ v(out_c2r_2_own) val={0.2*vdd} fall=1 td=1.900000e-08
.meas tran c2r_2_own_q4 integ i(vb_c2r_2_own) from=1.900000e-08 to=2.500000e-08
.meas tran c2r_2_own_d6 trig v(a_c2r_2_own) val={vdd/2} rise=1 td=3.100000e-08 targ v(out_c2r_2_own) val={vdd/2} rise=1 td=3.100000e-08
.meas tran c2r_2_own_s6 trig v(out_c2r_2_own) val={0.2*vdd} rise=1 td=3.100000e-08 targ v(out_c2r_2_own) val={0.8*vdd} rise=1 td=3.100000e-08
.meas tran c2r_2_own_q6 integ i(va_c2r_2_own) from=3.100000e-08 to=3.700000e-08
.meas tran c2r_2_own_d8 trig v(a_c2r_2_own) val={vdd/2} fall=1 td=4.300000e-08 targ v(out_c2r_2_own) val={vdd/2} fall=1 td=4.300000e-08
.meas tran c2r_2_own_s8 trig v(out_c2r_2_own) val={0.8*vdd} fall=1 td=4.300000e-08 targ v(out_c2r_2_own) val={0.2*vdd} fall=1 td=4.300000e-08
.meas tran c2r_2_own_q8 integ i(va_c2r_2_own) from=4.300000e-08 to=4.900000e-08
.meas tran c2r_2_own_supply integ i(vvpwr_c2r_2_own) from=1.000000e-09 to=4.900000e-08
.meas tran c2r_2_kit_d2 trig v(b_c2r_2_kit) val={vdd/2} rise=1 td=7.000000e-09 targ v(out_c2r_2_kit) val={vdd/2} rise=1 td=7.000000e-09
.meas tran c2r_2_kit_s2 trig v(out_c2r_2_kit) val={0.2*vdd} rise=1 td=7.000000e-09 targ v(out_c2r_2_kit) val={0.8*vdd} rise=1 td=7.000000e-09
.meas tran c2r_2_kit_q2 integ i(vb_c2r_2_kit) from=7.000000e-09 to=1.300000e-08
.meas tran c2r_2_kit_d4 trig v(b_c2r_2_kit) val={vdd/2} fall=1 td=1.900000e-08 targ v(out_c2r_2_kit) val={vdd/2} fall=1 td=1.900000e-08
.meas tran c2r_2_kit_s4 trig v(out_c2r_2_kit) val={0.8*vdd} fall=1 td=1.900000e-08 targ v(out_c2r_2_kit) val={0.2*vdd} fall=1 td=1.900000e-08
.meas tran c2r_2_kit_q4 integ i(vb_c2r_2_kit) from=1.900000e-08 to=2.500000e-08
.meas tran c2r_2_kit_d6 trig v(a_c2r_2_kit) val={vdd/2} rise=1 td=3.100000e-08 targ v(out_c2r_2_kit) val={vdd/2} rise=1 td=3.100000e-08
.meas tran c2r_2_kit_s6 trig v(out_c2r_2_kit) val={0.2*vdd} rise=1 td=3.100000e-08 targ v(out_c2r_2_kit) val={0.8*vdd} rise=1 td=3.100000e-08
.meas tran c2r_2_kit_q6 integ i(va_c2r_2_kit) from=3.100000e-08 to=3.700000e-08
.meas tran c2r_2_kit_d8 trig v(a_c2r_2_kit) val={vdd/2} fall=1 td=4.300000e-08 targ v(out_c2r_2_kit) val={vdd/2} fall=1 td=4.300000e-08
.meas tran c2r_2_kit_s8 trig v(out_c2r_2_kit) val={0.8*vdd} fall=1 td=4.300000e-08 targ v(out_c2r_2_kit) val={0.2*vdd} fall=1 td=4.300000e-08
.meas tran c2r_2_kit_q8 integ i(va_c2r_2_kit) from=4.300000e-08 to=4.900000e-08
.meas tran c2r_2_kit_supply integ i(vvpwr_c2r_2_kit) from=1.000000e-09 to=4.900000e-08
.meas tran c2r_2_reset_h0 find v(out_c2r_2_reset) at=9.000000e-10
.meas tran c2r_2_reset_d1 trig v(r_c2r_2_reset) val={vdd/2} rise=1 td=1.000000e-09 targ v(out_c2r_2_reset) val={vdd/2} fall=1 td=1.000000e-09
.meas tran c2r_2_reset_q1 integ i(vr_c2r_2_reset) from=1.000000e-09 to=7.000000e-09
.meas tran c2r_2_reset_h1 find v(out_c2r_2_reset) at=6.900000e-09
.meas tran c2r_2_reset_d2 trig v(r_c2r_2_reset) val={vdd/2} fall=1 td=7.000000e-09 targ v(out_c2r_2_reset) val={vdd/2} rise=1 td=7.000000e-09
.meas tran c2r_2_reset_q2 integ i(vr_c2r_2_reset) from=7.000000e-09 to=1.300000e-08
.meas tran c2r_2_reset_h2 find v(out_c2r_2_reset) at=1.290000e-08
.meas tran c2r_2_reset_h3 find v(out_c2r_2_reset) at=1.890000e-08
.meas tran c2r_2_reset_d4 trig v(r_c2r_2_reset) val={vdd/2} rise=1 td=1.900000e-08 targ v(out_c2r_2_reset) val={vdd/2} fall=1 td=1.900000e-08
.meas tran c2r_2_reset_q4 integ i(vr_c2r_2_reset) from=1.900000e-08 to=2.500000e-08
.meas tran c2r_2_reset_h4 find v(out_c2r_2_reset) at=2.490000e-08
.meas tran c2r_2_reset_q5 integ i(vr_c2r_2_reset) from=2.500000e-08 to=3.100000e-08
.meas tran c2r_2_reset_h5 find v(out_c2r_2_reset) at=3.090000e-08
.meas tran c2r_2_reset_h6 find v(out_c2r_2_reset) at=3.690000e-08
.meas tran c2r_2_reset_h7 find v(out_c2r_2_reset) at=4.290000e-08
.meas tran c2r_2_reset_d8 trig v(r_c2r_2_reset) val={vdd/2} rise=1 td=4.300000e-08 targ v(out_c2r_2_reset) val={vdd/2} fall=1 td=4.300000e-08
.meas tran c2r_2_reset_q8 integ i(vr_c2r_2_reset) from=4.300000e-08 to=4.900000e-08
.meas tran c2r_2_reset_h8 find v(out_c2r_2_reset) at=4.890000e-08

.tran 1p 4.900000e-08
.end
