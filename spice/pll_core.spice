* the slow tuning path is no listed cell yet, so it comes with the loop top
.include slowtune.spice

.subckt pll_charge vdd vss ref div dnoff dacen sa sb pd sel1 sel0 hold
+ icp3 icp2 icp1 icp0 g5 g4 g3 g2 g1 g0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 iref_ring sign cp vctrl o5 o4 o3 o2 o1 o0
xbias vdd vss pd sel1 sel0 iref_cp iref_dac iref_ring iref_sd vpre bias
xpfd vdd vss ref div dnoff up upb dn dnb hold pfd
xpumpdac vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0
+ icp3 icp2 icp1 icp0 iref_cp iref_dac cp pump_dac
xfilter vdd vss hold vpre cp vctrl filter
xsigndet vdd vss cp sa sb sign o5 o4 o3 o2 o1 o0 signdet

* spare sink, held for a later signdet bias
csd iref_sd vss 1f

* wires
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_cp cp vss 10f
cw_vpre vpre vss 10f
.ends pll_charge

.subckt pll_core vdd vss ref pd sel1 sel0 hold en icp3 icp2 icp1 icp0 band4 band3 band2 band1 band0
+ g5 g4 g3 g2 g1 g0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 p4 p3 p2 p1 p0 ck dck sign fg4 fg3 fg2 fg1 fg0 vctrl cp
+ release o5 o4 o3 o2 o1 o0 dacen
xcharge vdd vss ref div dnoff dacen sa sb pd sel1 sel0 hold
+ icp3 icp2 icp1 icp0 g5 g4 g3 g2 g1 g0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 iref_ring sign cp vctrl o5 o4 o3 o2 o1 o0 pll_charge
xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout itune ring
xslow vdd vss vctrl release itune slowtune
xbuffer vdd vss ringout ck buffer
xdivider vdd vss ck p4 p3 p2 p1 p0 divraw hold divider
xretimer vdd vss ck divraw div dnoff dacen sa sb dck hold retimer
xfcount vdd vss ck en fg4 fg3 fg2 fg1 fg0 fcount

* wires between blocks
cw_ringout ringout vss 5f
cw_divraw divraw vss 5f
cw_div div vss 3f
cw_dnoff dnoff vss 3f
cw_dacen dacen vss 8f
cw_sa sa vss 5f
cw_sb sb vss 5f
.ends pll_core
