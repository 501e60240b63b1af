.subckt retimer vdd vss ck divraw div dnoff dacen sa sb dck

* taps r0 to r7, one ring period apart
xr0 ck divraw vss vss vdd vdd r0 sky130_fd_sc_hd__dfxtp_1
xr1 ck r0 vss vss vdd vdd r1 r1b sky130_fd_sc_hd__dfxbp_1
xr2 ck r1 vss vss vdd vdd r2 sky130_fd_sc_hd__dfxtp_1
xr3 ck r2 vss vss vdd vdd r3 sky130_fd_sc_hd__dfxtp_1
xr4 ck r3 vss vss vdd vdd r4 r4b sky130_fd_sc_hd__dfxbp_1
xr5 ck r4 vss vss vdd vdd r5 sky130_fd_sc_hd__dfxtp_1
xr6 ck r5 vss vss vdd vdd r6 sky130_fd_sc_hd__dfxtp_1
xr7 ck r6 vss vss vdd vdd r7 sky130_fd_sc_hd__dfxtp_1
cw_ck ck vss 6f
cw_r0 r0 vss 1f
cw_r1 r1 vss 1f
cw_r2 r2 vss 1f
cw_r3 r3 vss 1f
cw_r4 r4 vss 1f
cw_r5 r5 vss 2f
cw_r6 r6 vss 1f
cw_r7 r7 vss 2f

* windows: every edge is a flop output through one gate
xsa r0 vss vss vdd vdd sa sky130_fd_sc_hd__buf_2
xdacen r1b r5 vss vss vdd vdd dacen sky130_fd_sc_hd__nor2_2
xdnoff r4b r5 vss vss vdd vdd dnoff sky130_fd_sc_hd__nor2_1
xdiv r5 vss vss vdd vdd div sky130_fd_sc_hd__buf_2
xsb r7 vss vss vdd vdd sb sky130_fd_sc_hd__buf_2
xdck r7 vss vss vdd vdd dck sky130_fd_sc_hd__buf_2
cw_sa sa vss 3f
cw_dacen dacen vss 5f
cw_dnoff dnoff vss 3f
cw_div div vss 3f
cw_sb sb vss 3f
cw_dck dck vss 3f
.ends
