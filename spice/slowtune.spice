.subckt slowtune vdd vss vctrl release itune

* set point, 17/36 of vdd like the bias ladder's middle tap
xrtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l=17.1 $ 19 units of 0.9 um, 17 kohm; 8 kohm at the tap pulls the held cap in 0.2 us
xrbot vref vss vss sky130_fd_pr__res_high_po_0p35 l=15.3 $ 17 units, 0.85 V at 1.8 V, tracks the pump's window with vdd

* bias, 10 uA from a resistor
xrb vdd nb vss sky130_fd_pr__res_high_po_0p35 l=128 $ about 120 kohm, (vdd - vgs)/r
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, same as the bias block's sinks

* release
xinv release vss vss vdd vdd releaseb sky130_fd_sc_hd__inv_1 $ minimum
xpass nb release nbi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the tail bias once released
xoff nbi releaseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail off while held
xhn vint releaseb vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold switch, about 2 kohm; 0.5 um against leakage into vint when open
xhp vint release vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold switch, pmos half

* integrator, about 1.2 uS on 20 pF
xti ti nbi tm vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with xti2 1/80 of xnb, about 0.12 uA tail
xti2 tm nbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series half; one 0.42 um device has no valid ss model bin
xi1 di vctrl ti vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, gm about i/(2 n ut); long for a low offset
xi2 vint vref ti vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xi1
xli di di vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long load, high output resistance
xlo vint di vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xli
xcint vint vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF; linear over the 0.24 to 1.79 V swing, where a mos cap is not

* second tuning current, zero at the set point, sinks from the ring's bias diode as vint rises
xto to nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x xnb, 40 uA bounds the range
xo1 itune vint so1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, keeps the tail above 0.2 V at 0.81 V
xo2 dm vref so2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xo1
xro1 so1 to vss sky130_fd_pr__res_high_po_0p35 l=8.6 $ 8 kohm degeneration, linear over about 0.35 V and less device noise
xro2 so2 to vss sky130_fd_pr__res_high_po_0p35 l=8.6 $ matches xro1
xmd dm dm smd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt like the ring's bias diode, so both drains sit near 1.1 V
xmo itune dm smo vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmd, sources the xo2 half back
xrmd vdd smd vss sky130_fd_pr__res_high_po_0p35 l=5.4 $ 5 kohm, cuts the mirror's flicker into the ring's bias
xrmo vdd smo vss sky130_fd_pr__res_high_po_0p35 l=5.4 $ matches xrmd

* wiring
cw_vref vref vss 5f
cw_vint vint vss 5f
cw_nbi nbi vss 2f
cw_tm tm vss 1f
cw_di di vss 2f
cw_dm dm vss 2f
cw_itune itune vss 10f
.ends
