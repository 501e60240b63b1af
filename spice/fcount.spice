.subckt fcount vdd vss ck en g4 g3 g2 g1 g0

* clock gate
* the ring sees only this cell while en is low. Its latch opens while ck is low, so gck has no runt pulse.
xgate ck en vss vss vdd vdd gck sky130_fd_sc_hd__dlclkp_1  $ smallest gate, one input on the clock root
xenb en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xkeep hz enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, holds hz low against leakage while gck rests low
cw_gck gck vss 1f

* ring divided by two, tspc
xu1 hx gck hs1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clock next to the node, no charge sharing into it
xu2 hs1 hz vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series, rises within half a period
xd1 hx hz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ single pull-down
xp1 hy gck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge
xp2 hy hx hs2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ fast discharge limits the stage-three glitch
xp3 hs2 gck vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ fast discharge
xo1 hz hy vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage three pull-up
xo2 hz gck hs3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak against the stage-two race
xo3 hs3 hy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak against the stage-two race
xi1 half hz vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the clock buffer
xi2 half hz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives the clock buffer
cw_hx hx vss 0.5f
cw_half half vss 1f
xhalfbuf half vss vss vdd vdd hck sky130_fd_sc_hd__clkbuf_4  $ eleven flop clocks
cw_hck hck vss 8f

* en is asynchronous to the count clock: two flops
xen1 hck en vss vss vdd vdd en1 sky130_fd_sc_hd__dfxtp_1  $ first synchroniser stage
xen2 hck en1 vss vss vdd vdd enc sky130_fd_sc_hd__dfxtp_1  $ second synchroniser stage

* binary count and its next value
xc1 enc b0 vss vss vdd vdd c1 sky130_fd_sc_hd__and2_1
xc2 enc b0 b1 vss vss vdd vdd c2 sky130_fd_sc_hd__and3_1
xc3 enc b0 b1 b2 vss vss vdd vdd c3 sky130_fd_sc_hd__and4_1
xa4 b0 b1 b2 b3 vss vss vdd vdd a4 sky130_fd_sc_hd__and4_1
xc4 a4 enc vss vss vdd vdd c4 sky130_fd_sc_hd__and2_1
xn0 b0 enc vss vss vdd vdd n0 sky130_fd_sc_hd__xor2_1
xn1 b1 c1 vss vss vdd vdd n1 sky130_fd_sc_hd__xor2_1
xn2 b2 c2 vss vss vdd vdd n2 sky130_fd_sc_hd__xor2_1
xn3 b3 c3 vss vss vdd vdd n3 sky130_fd_sc_hd__xor2_1
xn4 g4 c4 vss vss vdd vdd n4 sky130_fd_sc_hd__xor2_1
xb0 hck n0 vss vss vdd vdd b0 sky130_fd_sc_hd__dfxtp_1
xb1 hck n1 vss vss vdd vdd b1 sky130_fd_sc_hd__dfxtp_1
xb2 hck n2 vss vss vdd vdd b2 sky130_fd_sc_hd__dfxtp_1
xb3 hck n3 vss vss vdd vdd b3 sky130_fd_sc_hd__dfxtp_1
xb4 hck n4 vss vss vdd vdd g4 sky130_fd_sc_hd__dfxtp_1

* gray outputs are flop outputs, so one bit moves a step; the top bit is g4 itself
xx0 n0 n1 vss vss vdd vdd x0 sky130_fd_sc_hd__xor2_1
xx1 n1 n2 vss vss vdd vdd x1 sky130_fd_sc_hd__xor2_1
xx2 n2 n3 vss vss vdd vdd x2 sky130_fd_sc_hd__xor2_1
xx3 n3 n4 vss vss vdd vdd x3 sky130_fd_sc_hd__xor2_1
xg0 hck x0 vss vss vdd vdd g0 sky130_fd_sc_hd__dfxtp_1
xg1 hck x1 vss vss vdd vdd g1 sky130_fd_sc_hd__dfxtp_1
xg2 hck x2 vss vss vdd vdd g2 sky130_fd_sc_hd__dfxtp_1
xg3 hck x3 vss vss vdd vdd g3 sky130_fd_sc_hd__dfxtp_1
cw_b0 b0 vss 1f
cw_b1 b1 vss 1f
cw_b2 b2 vss 1f
cw_b3 b3 vss 1f
cw_n0 n0 vss 1f
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
cw_n4 n4 vss 1f
cw_g0 g0 vss 3f
cw_g1 g1 vss 3f
cw_g2 g2 vss 3f
cw_g3 g3 vss 3f
cw_g4 g4 vss 3f
.ends
