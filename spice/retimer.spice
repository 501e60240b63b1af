.subckt retimer vdd vss ck divraw div dnoff dacen sa sb dck

* taps r0 to r7 of the one-period divider pulse
xr0 ck divraw vss vss vdd vdd r0 sky130_fd_sc_hd__dfxtp_1  $ smallest kit flop, one period from clock to clock
xr1 ck r0 vss vss vdd vdd r1 r1b sky130_fd_sc_hd__dfxbp_1  $ both outputs: q to the chain, q_n to the set path
xr2 ck r1 vss vss vdd vdd r2 sky130_fd_sc_hd__dfxtp_1
xr3 ck r2 vss vss vdd vdd r3 sky130_fd_sc_hd__dfxtp_1
xr4 ck r3 vss vss vdd vdd r4 sky130_fd_sc_hd__dfxtp_1
xr5 ck r4 vss vss vdd vdd r5 r5b sky130_fd_sc_hd__dfxbp_1  $ both outputs: q to div, q_n resets dacen
xr6 ck r5 vss vss vdd vdd r6 sky130_fd_sc_hd__dfxtp_1
xr7 ck r6 vss vss vdd vdd r7 sky130_fd_sc_hd__dfxtp_1
cw_ck ck vss 6f
cw_r0 r0 vss 1f
cw_r1 r1 vss 1f
cw_r2 r2 vss 1f
cw_r3 r3 vss 1f
cw_r4 r4 vss 1f
cw_r5 r5 vss 1f
cw_r6 r6 vss 1f
cw_r7 r7 vss 1f

* dacen: a latch set at r1 and reset at r5, so no gate sits between two flops
xsetb r1b vss vss vdd vdd setb sky130_fd_sc_hd__buf_1  $ matches the reset path second gate
xlatq setb latqb vss vss vdd vdd latq sky130_fd_sc_hd__nand2_1  $ set side of the dacen latch
xlatqb r5b latq vss vss vdd vdd latqb sky130_fd_sc_hd__nand2_1  $ reset side of the dacen latch
cw_latq latq vss 1f
cw_latqb latqb vss 1f

* drivers
xsa r0 vss vss vdd vdd sa sky130_fd_sc_hd__buf_2  $ two sampling switches
xdacen latq vss vss vdd vdd dacen sky130_fd_sc_hd__buf_4  $ about 30 fF of dac switch gates
xdnoff r4 vss vss vdd vdd dnoff sky130_fd_sc_hd__buf_2  $ one pfd gate
xdiv r5 vss vss vdd vdd div sky130_fd_sc_hd__buf_2  $ pfd flop clock
xsb r7 vss vss vdd vdd sb sky130_fd_sc_hd__buf_2  $ two sampling switches
xdck r7 vss vss vdd vdd dck sky130_fd_sc_hd__buf_2  $ logic clock buffer input
cw_sa sa vss 3f
cw_dacen dacen vss 5f
cw_dnoff dnoff vss 3f
cw_div div vss 3f
cw_sb sb vss 3f
cw_dck dck vss 3f
.ends
