.subckt pfd vdd vss ref div dnoff up upb dn dnb hold

* tie cells
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1 $ d of both flip-flops, spare gate input

* phase flip-flops
xfup ref hi rstb vss vss vdd vdd upq upqn sky130_fd_sc_hd__dfrbp_1 $ q_n feeds the output gate, q the reset
xfdn div hi rstb vss vss vdd vdd dnq dnqn sky130_fd_sc_hd__dfrbp_1 $ matches up

* reset, also held by hold
* hold cuts the reset gate's supply and pulls rstb low. the switch sits on the supply side, so
* the falling edge of the reset loop sees the nand2_2 alone.
xrst upq dnq vss vss vdd vrst rstb sky130_fd_sc_hd__nand2_2 $ with the reset-to-q of the flip-flops gives the 150 to 250 ps loop
xrsw vrst hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, the release edge only
xrpd rstb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static against a cut pull-up

* dnoff flip-flop
* dnoff sets a flip-flop of its own, so dn starts after the same clock-to-q as up.
* the dn flip-flop clears it once set and holds dn through the handover. hold clears it too,
* otherwise the first dnoff edge of hold would latch dn on with the phase flip-flops reset.
xfoff dnoff hi offrb vss vss vdd vdd offq offqn sky130_fd_sc_hd__dfrbp_1 $ matches up
* two fast stages from q_n, so the reset loop carries no extra load and dnoff still clears
* before the loop ends dn
xoffinv dnqn vss vss vdd vdd dnset sky130_fd_sc_hd__inv_1 $ minimum load on q_n
xoffrst dnset hold vss vss vdd vdd offrb sky130_fd_sc_hd__nor2_1 $ one reset pin
xupload upqn vss vss vdd vdd updummy sky130_fd_sc_hd__inv_1 $ matches the inverter on dnqn, lock offset within a few ps
xoffload offq lo vss vss vdd vdd offdummy sky130_fd_sc_hd__nand2_2 $ loads q like the reset gate

* dn is pfd dn or dnoff; up takes a matched gate with its spare input high
xorup upqn hi vss vss vdd vdd upn sky130_fd_sc_hd__nand2_2 $ same gate as dn for equal delay
xordn dnqn offqn vss vss vdd vdd dnn sky130_fd_sc_hd__nand2_2 $ drives a pass gate and an inverter

* complementary outputs, a pass gate in the inverted path matches the extra inverter
xtgun upn vdd upt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized against the inv_2 path
xtgup upn vss upt vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ sized against the inv_2 path
xdrup upt vss vss vdd vdd upb sky130_fd_sc_hd__inv_4 $ drives the 20 fF pump switch gate
xinup upn vss vss vdd vdd upc sky130_fd_sc_hd__inv_2 $ sharp edge into the driver, matched by the pass gate
xdrupb upc vss vss vdd vdd up sky130_fd_sc_hd__inv_4 $ drives the 20 fF pump switch gate

xtgdn dnn vdd dnt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized against the inv_2 path
xtgdp dnn vss dnt vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ sized against the inv_2 path
xdrdn dnt vss vss vdd vdd dnb sky130_fd_sc_hd__inv_4 $ drives the 20 fF pump switch gate
xindn dnn vss vss vdd vdd dnc sky130_fd_sc_hd__inv_2 $ sharp edge into the driver, matched by the pass gate
xdrdnb dnc vss vss vdd vdd dn sky130_fd_sc_hd__inv_4 $ drives the 20 fF pump switch gate

* wire loads
cw_upq upq vss 2f
cw_dnq dnq vss 2f
cw_offq offq vss 2f
cw_rstb rstb vss 3f
cw_vrst vrst vss 1f
cw_offrb offrb vss 0.5f
cw_dnset dnset vss 0.5f
cw_upn upn vss 2f
cw_dnn dnn vss 2f
cw_upt upt vss 1f
cw_dnt dnt vss 1f
cw_upc upc vss 1f
cw_dnc dnc vss 1f
.ends pfd
