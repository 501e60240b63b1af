.subckt pfd vdd vss ref div dnoff up upb dn dnb

* tie cells
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1 $ d of both flip-flops, spare gate input

* phase flip-flops
xfup ref hi rstb vss vss vdd vdd upq upqn sky130_fd_sc_hd__dfrbp_1 $ q_n feeds the output gate, q the reset
xfdn div hi rstb vss vss vdd vdd dnq dnqn sky130_fd_sc_hd__dfrbp_1 $ matches up

* reset
xrst upq dnq vss vss vdd vdd rstb sky130_fd_sc_hd__nand2_2 $ with the reset-to-q of the flip-flops gives the 150 to 250 ps loop

* dnoff flip-flop
* dnoff sets a flip-flop of its own, so dn starts after the same clock-to-q as up.
* the dn flip-flop clears it once set, which keeps the reset loop's load and holds dn through the handover
xfoff dnoff hi dnqn vss vss vdd vdd offq offqn sky130_fd_sc_hd__dfrbp_1 $ matches up
xoffload offq lo vss vss vdd vdd offdummy sky130_fd_sc_hd__nand2_2 $ loads q like the reset gate
xupload upqn lo vss vss vdd vdd updummy sky130_fd_sc_hd__nand2_1 $ matches the reset input on dnqn, lock offset within 2 ps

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
cw_upn upn vss 2f
cw_dnn dnn vss 2f
cw_upt upt vss 1f
cw_dnt dnt vss 1f
cw_upc upc vss 1f
cw_dnc dnc vss 1f
.ends pfd
