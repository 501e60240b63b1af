.subckt ring vdd vss vctrl band4 band3 band2 band1 band0 iref out pbias

* self-biased ptat core, started by a trickle from iref
xpref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 10 uA bias sink
xpinj ng iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA start-up trickle, leaves no zero-current state
xpm1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, low clm so the core ignores vdd
xpm2 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpm1
xnm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, 16 uA
xnm2 pg ng wsrc vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ 8x xnm1, n vt ln 8 across xrw
xrw wsrc vss vss sky130_fd_pr__res_high_po_0p35 l=7.4 $ sets the ptat current, about 16 uA

* bypass of both low passes until about 1 us after the core starts
xctmr vdd tmr sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, lifts tmr with the supply
xntmr tmr ng vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 0.4 uA of core current, so tmr falls below the switch threshold about 1 us after the core starts
xbng ng tmr ngf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts xrng while tmr is high, lvt as its source sits at 0.7 V
xbnr nr tmr nrf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts xrnr while tmr is high

* fixed share of the stage bias: ptat plus a little of the supply-ratio current
xrng ng ngf vss sky130_fd_pr__res_xhigh_po_0p35 l=80 $ low pass on the fixed share, about 590 kohm
xcng vss ngf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate cap, about 3.3 pF, corner near 70 kHz
xnp pbias ngf vss vss sky130_fd_pr__nfet_01v8 w=46.4 l=2 ad=13.46 as=13.46 pd=93.38 ps=93.38 $ 5.8x the core current, same length as xnm1 so the ptat ratio holds with heat
xpcopy nr iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of iref
xnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the iref copy, same length as xnref
xrnr nr nrf vss sky130_fd_pr__res_xhigh_po_0p35 l=80 $ same low pass on the iref copy
xcnr vss nrf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate cap, about 3.4 pF
xnref pbias nrf vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=4 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ 29 uA, rises with vdd against the fully starved ring's fall; long and narrow, so less flicker and less gm

* tuning current, larger in the fast bands where the band steps are widest
xntune pbias vctrl tune vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ every band, degenerated, gate only on vctrl
xrtune tune vss vss sky130_fd_pr__res_high_po_0p35 l=22.5 $ sets the tuning slope of bands 16 to 31
xntb tbd vctrl tb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bands 0 to 15
xrtb tb vss vss sky130_fd_pr__res_high_po_0p35 l=54 $ adds 40 % slope
xstb pbias band4 tbd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while band4 is low, lvt for headroom at pbias
xntc tcd vctrl tc vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ bands 0 to 3
xrtc tc vss vss sky130_fd_pr__res_high_po_0p35 l=32 $ adds another 70 % slope
xstc4 pbias band4 tcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while band4 is low
xstc3 tcm band3 tcn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while band3 is low
xstc2 tcn band2 tcd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while band2 is low

* stage bias
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit of the stage sources, lvt leaves headroom at 1.71 V
xpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ copies 4x the total to the nmos side
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as a stage sink, 4x the old unit for half its flicker at vctrl

* stage 1
xps1 sp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 4x unit source, saturated through the swing
xpi1 n1 out sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt, shortest lvt length; a switch, the sources set the speed
xni1 n1 out sn1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt switch, short so its gate load stays small
xns1 sn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one unit sink

* stage 2
xps2 sp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 4x unit source, saturated through the swing
xpi2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt, shortest lvt length; a switch, the sources set the speed
xni2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt switch, short so its gate load stays small
xns2 sn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one unit sink

* stage 3
xps3 sp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 4x unit source, saturated through the swing
xpi3 out n2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt, shortest lvt length; a switch, the sources set the speed
xni3 out n2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt switch, short so its gate load stays small
xns3 sn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one unit sink

* band bank on n1, code 0 fastest
xc1b0 n1 c1b0 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ one unit, 4 % of the top band
xc1b1 n1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=2.82 $ two units
xc1b2 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82 $ four units
xc1b3 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=2.82 l=5.64 $ eight units
xc1b4 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64 $ sixteen units
xs1b0 c1b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron scaled with its cap
xs1b1 c1b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron scaled with its cap
xs1b2 c1b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron scaled with its cap
xs1b3 c1b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron scaled with its cap
xs1b4 c1b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ron scaled with its cap

* band bank on n2, code 0 fastest
xc2b0 n2 c2b0 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ one unit, 4 % of the top band
xc2b1 n2 c2b1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=2.82 $ two units
xc2b2 n2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82 $ four units
xc2b3 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=2.82 l=5.64 $ eight units
xc2b4 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64 $ sixteen units
xs2b0 c2b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron scaled with its cap
xs2b1 c2b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron scaled with its cap
xs2b2 c2b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron scaled with its cap
xs2b3 c2b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron scaled with its cap
xs2b4 c2b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ron scaled with its cap

* band bank on out, code 0 fastest
xc3b0 out c3b0 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 $ one unit, 4 % of the top band
xc3b1 out c3b1 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=2.82 $ two units
xc3b2 out c3b2 sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82 $ four units
xc3b3 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=2.82 l=5.64 $ eight units
xc3b4 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=5.64 l=5.64 $ sixteen units
xs3b0 c3b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron scaled with its cap
xs3b1 c3b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron scaled with its cap
xs3b2 c3b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron scaled with its cap
xs3b3 c3b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron scaled with its cap
xs3b4 c3b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ron scaled with its cap

* wiring
cw_n1 n1 vss 3f
cw_n2 n2 vss 3f
cw_out out vss 3f
cw_nbias nbias vss 3f
cw_pbias pbias vss 3f
cw_ng ng vss 2f
cw_pg pg vss 2f
cw_ngf ngf vss 2f
cw_nrf nrf vss 2f
cw_tmr tmr vss 2f
.ends
