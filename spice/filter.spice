.subckt filter vdd vss hold vpre cp vctrl

* loop capacitors, bottom plates on vss
xc1 cp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 m=1 $ 0.9 pF, about 1.35 pF with pump, dac and signdet; less raises the reference spur
xc2 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.9 l=30 m=40 $ 73 pF in units under the 30 um limit, zero near 250 kHz
xr1 cp zero vss sky130_fd_pr__res_high_po_0p35 l=7.8 $ 8.7 kohm with its head, 1.9 MHz at the logic's aimed loop gain

* ripple pole
xr3 cp vctrl vss sky130_fd_pr__res_high_po_0p35 l=19.13 $ 20 kohm, keeps c3 small against c1
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 m=1 $ 0.40 pF plus about 100 fF of ring input, 16 MHz

* hold switches, the large pair charges c2 directly since r1 c2 is 0.63 us
* pmos wells sit on vpre: with the well on vdd the body effect left the high preset
* near threshold, about 1 kohm at -40 C
xhold_inv hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_2 $ drives 120 um of pmos gate in about 1 ns
xn_zero zero hold vpre vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ carries the 0.60 V preset
xp_zero zero holdb vpre vpre sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ carries the 1.10 V preset where the nmos is weak
xn_cp cp hold vpre vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 10 mV at 200 uA, sized before hold gated the pump and dac
xp_cp cp holdb vpre vpre sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ carries the 1.10 V preset with the nmos weak

* wire loads
cw_cp cp vss 5f
cw_zero zero vss 10f
cw_vctrl vctrl vss 5f
cw_vpre vpre vss 10f
cw_holdb holdb vss 3f
.ends filter
