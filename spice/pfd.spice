.subckt pfd vdd vss ref div dnoff up upb dn dnb

* tie cells
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

* phase flip-flops
xfup ref hi rstb vss vss vdd vdd upq sky130_fd_sc_hd__dfrtp_1
xfdn div hi rstb vss vss vdd vdd dnq sky130_fd_sc_hd__dfrtp_1

* reset with delay
xrst upq dnq vss vss vdd vdd rstn sky130_fd_sc_hd__nand2_1
xdly1 rstn vss vss vdd vdd rstd1 sky130_fd_sc_hd__inv_1
xdly2 rstd1 vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1

* dn is pfd dn or dnoff; up takes a matched gate with its spare input low
xorup upq lo vss vss vdd vdd upn sky130_fd_sc_hd__nor2_2
xordn dnq dnoff vss vss vdd vdd dnn sky130_fd_sc_hd__nor2_2

* complementary outputs, a pass gate in the true path matches the extra inverter
xtgun upn vdd upt vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1 nmos size, matches its delay
xtgup upn vss upt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pmos size, matches its delay
xdrup upt vss vss vdd vdd up sky130_fd_sc_hd__inv_4
xinup upn vss vss vdd vdd upc sky130_fd_sc_hd__inv_1
xdrupb upc vss vss vdd vdd upb sky130_fd_sc_hd__inv_4

xtgdn dnn vdd dnt vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1 nmos size, matches its delay
xtgdp dnn vss dnt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pmos size, matches its delay
xdrdn dnt vss vss vdd vdd dn sky130_fd_sc_hd__inv_4
xindn dnn vss vss vdd vdd dnc sky130_fd_sc_hd__inv_1
xdrdnb dnc vss vss vdd vdd dnb sky130_fd_sc_hd__inv_4

* wire loads
cw_upq upq vss 2f
cw_dnq dnq vss 2f
cw_rstb rstb vss 3f
cw_upn upn vss 2f
cw_dnn dnn vss 2f
cw_upt upt vss 1f
cw_dnt dnt vss 1f
cw_upc upc vss 1f
cw_dnc dnc vss 1f
.ends pfd
