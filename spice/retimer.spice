.subckt retimer vdd vss ck divraw div dnoff dacen sa sb dck hold

* taps r0 to r7 of the one-period divider pulse
xr0 ck divraw vss vss vdd vdd r0 sky130_fd_sc_hd__dfxtp_1  $ smallest kit flop, one period from clock to clock
xr1 ck r0 vss vss vdd vdd r1 sky130_fd_sc_hd__dfxtp_1
xr2 ck r1 vss vss vdd vdd r2 sky130_fd_sc_hd__dfxtp_1
xr3 ck r2 vss vss vdd vdd r3 sky130_fd_sc_hd__dfxtp_1
xr4 ck r3 vss vss vdd vdd r4 sky130_fd_sc_hd__dfxtp_1
xr5 ck r4 vss vss vdd vdd r5 sky130_fd_sc_hd__dfxtp_1
xr6 ck r5 vss vss vdd vdd r6 sky130_fd_sc_hd__dfxtp_1
xr7 ck r6 vss vss vdd vdd r7 sky130_fd_sc_hd__dfxtp_1

* dacen state, set at the r1 edge and cleared at the r5 edge
* dacen leaves a flop through the same driver as every other window, not through a latch
xany01 r0 r1 vss vss vdd vdd none01 sky130_fd_sc_hd__nor2_1  $ divq and latq carry a dummy of this input
xany23 r2 r3 vss vss vdd vdd none23 sky130_fd_sc_hd__nor2_1
xany none01 none23 stopb vss vss vdd vdd anyb sky130_fd_sc_hd__a21boi_1  $ a and b stacks as the nand2_1 before
xen ck anyb vss vss vdd vdd latq sky130_fd_sc_hd__dfxtp_1  $ named latq because the loop benches preset it low

* hold gate
* hold stops dacen at the next clock edge. while the divider is held its output stays high,
* so every tap is high when hold falls; r4 keeps dacen low until they have all cleared.
xstop r4 hold vss vss vdd vdd stopb sky130_fd_sc_hd__nor2_1  $ the r4 load that its dummy gave before

* div state, set at the r5 edge and cleared at the r7 edge
* two periods wide, so the pfd's reset has ended before div falls at every corner. the OR of
* r4 and r5 is taken from stopb, so no window tap carries an extra gate.
xr5n r5 vss vss vdd vdd r5n sky130_fd_sc_hd__inv_1  $ r5 drives no window now
xdivset stopb r5n vss vss vdd vdd divset sky130_fd_sc_hd__nand2_1  $ r4 or r5, high under hold
xdv ck divset vss vss vdd vdd divq sky130_fd_sc_hd__dfxtp_1  $ same flop as the taps

* dummy inputs, so that every tap with a driver carries the load of r0 (r7 drives two drivers instead)
xmgn_divq vss divq vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ as a nor2_1 input
xmgp_divq vdd divq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn_divq vss divq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the next flop's d input
xmdp_divq vdd divq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgn_latq vss latq vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmgp_latq vdd latq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn_latq vss latq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the next flop's d input
xmdp_latq vdd latq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drivers, one size for all
* the first stage's wide pmos offsets the flop's slower rising q. The lighter outputs are padded
* to the load of dacen (20 nand2_1 inputs and 8 fF of wire), so all six track over the corners.
xan_sa sab r0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ one flop q load
xap_sa sab r0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48  $ rise and fall matched at tt, ss and ff
xbn_sa sa sab vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ drives about 55 fF
xbp_sa sa sab vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ rise and fall matched with the first stage
xpadn_sa vss sa vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ pads a flop clock and 8 fF to the dacen load
xpadp_sa vdd sa vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xan_dacen dacenb latq vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xap_dacen dacenb latq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbn_dacen dacen dacenb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbp_dacen dacen dacenb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xan_dnoff dnoffb r4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xap_dnoff dnoffb r4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbn_dnoff dnoff dnoffb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbp_dnoff dnoff dnoffb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpadn_dnoff vss dnoff vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88  $ pads an inv_1 input and 6 fF
xpadp_dnoff vdd dnoff vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xan_div divb divq vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xap_div divb divq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbn_div div divb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbp_div div divb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpadn_div vss div vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88  $ pads a flop clock and 6 fF
xpadp_div vdd div vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
xan_sb sbb r7 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xap_sb sbb r7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbn_sb sb sbb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbp_sb sb sbb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpadn_sb vss sb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xpadp_sb vdd sb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xan_dck dckb r7 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xap_dck dckb r7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbn_dck dck dckb vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xbp_dck dck dckb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpadn_dck vss dck vss vss sky130_fd_pr__nfet_01v8 w=2.35 l=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28  $ pads the logic's clkbuf_2 input and 8 fF
xpadp_dck vdd dck vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28

* wires
cw_r0 r0 vss 1f
cw_r1 r1 vss 1f
cw_r2 r2 vss 1f
cw_r3 r3 vss 1f
cw_r4 r4 vss 1f
cw_r5 r5 vss 1f
cw_r6 r6 vss 1f
cw_r7 r7 vss 1f
cw_stopb stopb vss 1.5f
cw_r5n r5n vss 0.5f
cw_divset divset vss 0.5f
cw_divq divq vss 1f
cw_sa sa vss 3f
cw_dacen dacen vss 3f
cw_dnoff dnoff vss 3f
cw_div div vss 3f
cw_sb sb vss 3f
cw_dck dck vss 3f
.ends
