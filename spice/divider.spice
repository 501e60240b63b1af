.subckt divider vdd vss ck p4 p3 p2 p1 p0 out hold

* hold, taken on the clock
* the release lands a clock-to-q after an edge, while the first cell evaluates its held state,
* so no cell sees hold fall across its sampling edge
xhs ck hold vss vss vdd vdd hs hsb sky130_fd_sc_hd__dfxbp_1  $ smallest kit flop with both outputs

* four 2/3 cells; out is the first cell's modout, one ring period wide
xc1 vdd vss ck mod2 p0 ck2 out hs hs div23
xc2 vdd vss ck2 mod3 p1 ck3 mod2 hs hs div23
xc3 vdd vss ck3 mod4 p2 ck4 mod3 hs hs div23
xc4 vdd vss ck4 vdd pr3 ck5 mod4 extend hs div23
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
* so p3 and p4 are registered at the output edge; extend keeps the fourth cell at its
* start-of-count state (ckout low, modout high) for moduli 8 to 15.
* while held, out stays high, so the registers take p on every clock instead.
xpck out ck hs vss vss vdd vdd pck sky130_fd_sc_hd__mux2_1  $ two flop clocks
xpr3 pck p3 vss vss vdd vdd pr3 sky130_fd_sc_hd__dfxtp_1  $ smallest kit flop, loaded once a division
xpr4 pck p4 vss vss vdd vdd pr4 sky130_fd_sc_hd__dfxtp_1  $ smallest kit flop, loaded once a division
xext pr4 hsb vss vss vdd vdd extend sky130_fd_sc_hd__nand2_1  $ held cells all end at modout high
cw_pck pck vss 2f
cw_extend extend vss 2f
cw_hs hs vss 4f
cw_hsb hsb vss 1f
.ends
