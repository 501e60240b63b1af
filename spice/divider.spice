.subckt divider vdd vss ck p4 p3 p2 p1 p0 out

* four 2/3 cells; hold keeps the fourth at its start-of-count state below 16
xc1 vdd vss ck mod2 pr0 ck2 mod1 vss div23
xc2 vdd vss ck2 mod3 pr1 ck3 mod2 vss div23
xc3 vdd vss ck3 mod4 pr2 ck4 mod3 vss div23
xc4 vdd vss ck4 vdd pr3 ck5 mod4 hold div23
cw_ck ck vss 3f
cw_ck2 ck2 vss 2f
cw_ck3 ck3 vss 2f
cw_ck4 ck4 vss 2f
cw_mod2 mod2 vss 1f
cw_mod3 mod3 vss 3f
cw_mod4 mod4 vss 1f

* modulus register, loaded at each output edge, read four or more periods later
xpck mod3 vss vss vdd vdd pck sky130_fd_sc_hd__clkbuf_2
xpr0 pck p0 vss vss vdd vdd pr0 sky130_fd_sc_hd__dfxtp_1
xpr1 pck p1 vss vss vdd vdd pr1 sky130_fd_sc_hd__dfxtp_1
xpr2 pck p2 vss vss vdd vdd pr2 sky130_fd_sc_hd__dfxtp_1
xpr3 pck p3 vss vss vdd vdd pr3 sky130_fd_sc_hd__dfxtp_1
xpr4 pck p4 vss vss vdd vdd pr4 hold sky130_fd_sc_hd__dfxbp_1
cw_pck pck vss 4f
cw_hold hold vss 2f

* output
xout mod3 vss vss vdd vdd out sky130_fd_sc_hd__buf_2
cw_out out vss 3f
.ends
