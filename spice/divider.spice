.subckt divider vdd vss ck p4 p3 p2 p1 p0 out

* four 2/3 cells; out is the first cell's modout, one ring period wide
xc1 vdd vss ck mod2 p0 ck2 out vss div23
xc2 vdd vss ck2 mod3 p1 ck3 mod2 vss div23
xc3 vdd vss ck3 mod4 p2 ck4 mod3 vss div23
xc4 vdd vss ck4 vdd pr3 ck5 mod4 hold div23
cw_ck ck vss 3f
cw_ck2 ck2 vss 2f
cw_ck3 ck3 vss 2f
cw_ck4 ck4 vss 2f
cw_mod2 mod2 vss 1f
cw_mod3 mod3 vss 1f
cw_mod4 mod4 vss 1f
cw_out out vss 4f

* p0 to p2 are read one to four periods after the output edge and are used as they come.
* The fourth cell reads p3 up to eight periods after the edge, past the next modulus update,
* so p3 and p4 are registered at the output edge; hold keeps the fourth cell at its
* start-of-count state (ckout low, modout high) for moduli 8 to 15.
xpck out vss vss vdd vdd pck sky130_fd_sc_hd__clkbuf_1  $ two flop clocks
xpr3 pck p3 vss vss vdd vdd pr3 sky130_fd_sc_hd__dfxtp_1  $ smallest kit flop, loaded once a division
xpr4 pck p4 vss vss vdd vdd pr4 hold sky130_fd_sc_hd__dfxbp_1  $ q_n gives hold directly
cw_pck pck vss 2f
cw_hold hold vss 2f
.ends
