.subckt ring vdd vss vctrl band5 band4 band3 band2 band1 band0 iref out pbias hold

* self-biased ptat core, started by a trickle from iref
xpref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 10 uA bias sink
xpinj ng iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA start-up trickle, leaves no zero-current state
xpm1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, low clm so the core ignores vdd
xpm2 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpm1
xnm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, 16 uA
xnm2 pg ng wsrc vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8x xnm1, n vt ln 8 across xrw
xrw wsrc vss vss sky130_fd_pr__res_high_po_0p35 l=7.4 $ sets the ptat current, about 16 uA

* fixed share, ptat only, into the fixed diode
xnp pfix ng vss vss sky130_fd_pr__nfet_01v8 w=122 l=2 ad=35.38 as=35.38 pd=244.58 ps=244.58 $ fixed share of the stage current, same length as xnm1 so the ptat ratio holds with heat
xpfix pfix pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ unit of the fixed stage sources
xpn nfix pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=0.5 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ copy into the sink diode
xnfix nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit of the stage sinks, carries the last of the fixed share

* low pass on the fixed share at the stage gates, bypassed while hold is high
xrpf pfix pf vss sky130_fd_pr__res_xhigh_po_0p35 l=600 $ about 4.4 Mohm; its noise is filtered with the rest
xcpf pf vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF to vdd so pf follows the supply; mim, as a mos cap's channel adds noise
xrnf nfix nf vss sky130_fd_pr__res_xhigh_po_0p35 l=600 $ about 4.4 Mohm
xcnf nf vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, with the sink gates a corner near 8 kHz
xhinv holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xhinp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xbpn pfix hold pf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass, about 1 kohm, settles the gates in about 10 ns while hold is high
xbpp pfix holdb pf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass, pmos half for a full swing
xbnn nfix hold nf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass, about 1 kohm
xbnp nfix holdb nf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass, pmos half for a full swing

* tuning share into its own diode, also the slow tuning path's port; one branch for every band
xntune pbias vctrl tune vss sky130_fd_pr__nfet_01v8_lvt w=57 l=2 ad=16.53 as=16.53 pd=114.58 ps=114.58 $ lvt so it conducts at 0.6 V at ss and -40 C; long for flicker
xrtune tune vss vss sky130_fd_pr__res_high_po_0p35 l=4.9 $ degenerates xntune, sets K_VCO/f
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the tuning sources

* stage 1
xpf1 sp1 pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ fixed source
xpt1 sp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tuning source, 4x xpbias
xpi1 n1 out sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt switch
xni1 n1 out sn1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt switch, short so its gate load stays small
xns1 sn1 nf vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ sink, twice what the stage needs

* stage 2
xpf2 sp2 pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ fixed source
xpt2 sp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tuning source, 4x xpbias
xpi2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt switch
xni2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt switch, short so its gate load stays small
xns2 sn2 nf vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ sink, twice what the stage needs

* stage 3
xpf3 sp3 pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ fixed source
xpt3 sp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tuning source, 4x xpbias
xpi3 out n2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt switch
xni3 out n2 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt switch, short so its gate load stays small
xns3 sn3 nf vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ sink, twice what the stage needs

* band bank on n1, code 0 fastest
xc1b0u0 n1 c1b0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit of the bank, every bit made of whole units so the bank stays monotonic
xc1b1u0 n1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b1u1 n1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b2u0 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b2u1 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b2u2 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b2u3 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b3u0 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b3u1 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b3u2 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b3u3 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b3u4 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b3u5 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b3u6 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b3u7 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u0 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u1 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u2 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u3 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u4 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u5 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u6 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u7 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u8 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u9 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u10 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u11 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u12 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u13 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u14 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b4u15 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u0 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u1 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u2 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u3 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u4 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u5 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u6 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u7 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u8 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u9 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u10 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u11 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u12 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u13 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u14 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u15 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u16 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u17 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u18 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u19 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u20 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u21 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u22 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u23 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u24 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u25 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u26 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u27 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u28 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u29 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u30 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc1b5u31 n1 c1b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xs1b0 c1b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ ron scaled with its cap
xs1b1 c1b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ron scaled with its cap
xs1b2 c1b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ ron scaled with its cap
xs1b3 c1b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ ron scaled with its cap
xs1b4 c1b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ ron scaled with its cap
xs1b5 c1b5 band5 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ ron scaled with its cap

* band bank on n2, code 0 fastest
xc2b0u0 n2 c2b0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit of the bank, every bit made of whole units so the bank stays monotonic
xc2b1u0 n2 c2b1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b1u1 n2 c2b1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b2u0 n2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b2u1 n2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b2u2 n2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b2u3 n2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b3u0 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b3u1 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b3u2 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b3u3 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b3u4 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b3u5 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b3u6 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b3u7 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u0 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u1 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u2 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u3 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u4 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u5 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u6 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u7 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u8 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u9 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u10 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u11 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u12 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u13 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u14 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b4u15 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u0 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u1 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u2 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u3 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u4 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u5 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u6 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u7 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u8 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u9 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u10 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u11 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u12 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u13 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u14 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u15 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u16 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u17 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u18 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u19 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u20 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u21 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u22 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u23 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u24 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u25 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u26 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u27 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u28 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u29 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u30 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc2b5u31 n2 c2b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xs2b0 c2b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ ron scaled with its cap
xs2b1 c2b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ron scaled with its cap
xs2b2 c2b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ ron scaled with its cap
xs2b3 c2b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ ron scaled with its cap
xs2b4 c2b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ ron scaled with its cap
xs2b5 c2b5 band5 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ ron scaled with its cap

* band bank on out, code 0 fastest
xc3b0u0 out c3b0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit of the bank, every bit made of whole units so the bank stays monotonic
xc3b1u0 out c3b1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b1u1 out c3b1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b2u0 out c3b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b2u1 out c3b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b2u2 out c3b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b2u3 out c3b2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b3u0 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b3u1 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b3u2 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b3u3 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b3u4 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b3u5 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b3u6 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b3u7 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u0 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u1 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u2 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u3 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u4 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u5 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u6 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u7 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u8 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u9 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u10 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u11 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u12 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u13 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u14 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b4u15 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u0 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u1 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u2 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u3 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u4 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u5 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u6 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u7 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u8 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u9 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u10 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u11 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u12 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u13 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u14 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u15 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u16 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u17 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u18 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u19 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u20 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u21 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u22 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u23 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u24 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u25 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u26 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u27 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u28 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u29 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u30 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xc3b5u31 out c3b5 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ unit
xs3b0 c3b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ ron scaled with its cap
xs3b1 c3b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ron scaled with its cap
xs3b2 c3b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ ron scaled with its cap
xs3b3 c3b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ ron scaled with its cap
xs3b4 c3b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ ron scaled with its cap
xs3b5 c3b5 band5 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ ron scaled with its cap

* fixed load, at least half the sketched wire
xcf1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 $ fixed load
xcf2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 $ fixed load
xcf3 out vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 $ fixed load

* wiring, from the floorplan sketch
cw_n1 n1 vss 16f
cw_n2 n2 vss 16f
cw_out out vss 16f
cw_pf pf vss 10f
cw_nf nf vss 10f
cw_pbias pbias vss 10f
cw_ng ng vss 2f
cw_pg pg vss 2f
cw_pfix pfix vss 2f
cw_nfix nfix vss 2f
cw_hold hold vss 2f
.ends
