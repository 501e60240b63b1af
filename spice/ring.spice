.subckt ring vdd vss vctrl band4 band3 band2 band1 band0 iref out

* fixed current from iref
xpref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, matches the fixed mirror
xpfix nbias iref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x iref

* tuning current
xntune ptune vctrl tune vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ degenerated, small load on vctrl
xrtune tune vss vss sky130_fd_pr__res_high_po_0p35 l=40 $ sets the tuning slope
xptune ptune ptune vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the tuning current
xpadd nbias ptune vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ scaled share of the tuning current

* stage bias
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the stage sinks
xnmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the total to the pmos side
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit of the stage sources

* stage 1
xps1 sp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.3 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 48x unit source
xpi1 n1 out sp1 vdd sky130_fd_pr__pfet_01v8 w=34 l=0.3 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ 2x Lmin, flicker
xni1 n1 out sn1 vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2x Lmin, flicker
xns1 sn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 48x unit sink

* stage 2
xps2 sp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.3 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 48x unit source
xpi2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8 w=34 l=0.3 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ 2x Lmin, flicker
xni2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2x Lmin, flicker
xns2 sn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 48x unit sink

* stage 3
xps3 sp3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.3 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 48x unit source
xpi3 out n2 sp3 vdd sky130_fd_pr__pfet_01v8 w=34 l=0.3 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ 2x Lmin, flicker
xni3 out n2 sn3 vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2x Lmin, flicker
xns3 sn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 48x unit sink

* band bank on n1, code 0 fastest
xc1fix n1 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ sets the top band with the stage current
xc1b0 n1 c1b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit
xc1b1 n1 c1b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4 $ two units
xc1b2 n1 c1b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ four units
xc1b3 n1 c1b3 sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ eight units
xc1b4 n1 c1b4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ sixteen units
xs1b0 c1b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron scaled with its cap
xs1b1 c1b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron scaled with its cap
xs1b2 c1b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron scaled with its cap
xs1b3 c1b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron scaled with its cap
xs1b4 c1b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ron scaled with its cap

* band bank on n2, code 0 fastest
xc2fix n2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ sets the top band with the stage current
xc2b0 n2 c2b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit
xc2b1 n2 c2b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4 $ two units
xc2b2 n2 c2b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ four units
xc2b3 n2 c2b3 sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ eight units
xc2b4 n2 c2b4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ sixteen units
xs2b0 c2b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron scaled with its cap
xs2b1 c2b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron scaled with its cap
xs2b2 c2b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron scaled with its cap
xs2b3 c2b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron scaled with its cap
xs2b4 c2b4 band4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ron scaled with its cap

* band bank on out, code 0 fastest
xc3fix out vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ sets the top band with the stage current
xc3b0 out c3b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit
xc3b1 out c3b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4 $ two units
xc3b2 out c3b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ four units
xc3b3 out c3b3 sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ eight units
xc3b4 out c3b4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ sixteen units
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
.ends
