.subckt bias vdd vss pd sel1 sel0 iref_cp iref_dac iref_ring iref_sd vpre

* supply ladder of 36 r1 units, taps 12, 17 and 22 give the presets 0.60, 0.85 and 1.10 V at 1.8 V
xrl1 t1 vss vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, ratio only
xrl2 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl3 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl4 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl5 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl6 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl7 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl8 t8 t7 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl9 t9 t8 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl10 t10 t9 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl11 t11 t10 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl12 t12 t11 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl13 t13 t12 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl14 t14 t13 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl15 t15 t14 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl16 t16 t15 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl17 t17 t16 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl18 t18 t17 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl19 t19 t18 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl20 t20 t19 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl21 t21 t20 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl22 t22 t21 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl23 t23 t22 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl24 t24 t23 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl25 t25 t24 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl26 t26 t25 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl27 t27 t26 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl28 t28 t27 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl29 t29 t28 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl30 t30 t29 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl31 t31 t30 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl32 t32 t31 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl33 t33 t32 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl34 t34 t33 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl35 t35 t34 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit
xrl36 vdd t35 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit

* v/r core: 20/36 of vdd across 12 units gives 10 uA, so icp times r1 follows vdd only
xrb1 s rb1 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xrb12 rb11 vss vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ same unit as r1, tracks it in temperature
xm0 s g0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 um length, vsd differs from the copies
xa1 a1 s tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair in weak inversion, 1.5 uA each
xa2 g0 t20 tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair in weak inversion, 1.5 uA each
xa3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same current density as xm0, low systematic offset
xa4 g0 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same current density as xm0, low systematic offset
xa5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 uA tail
xcc g0 s sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 m=1 $ 0.5 pF miller, splits the poles at g0 and s

* ota tail from a resistor, so the core has no zero-current state and needs no start-up
xrn vdd nb vss sky130_fd_pr__res_high_po_0p35 l=400 $ about 400 kohm, 3 uA
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the tail

* mirror into the nmos sinks, wide-swing cascodes
xm1 n1 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xm0
xcr n1 vcn nr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, low vov
xnr nr n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, 16 um2 for sink matching
xm2 vcn g0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA cascode bias
xnc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vt plus twice the sink vov
xc_cp iref_cp vcn ns_cp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, keeps 0.5 V of headroom
xn_cp ns_cp n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, same as xnr
xc_dac iref_dac vcn ns_dac vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, keeps 0.5 V of headroom
xn_dac ns_dac n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, same as xnr
xc_ring iref_ring vcn ns_ring vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, keeps 0.5 V of headroom
xn_ring ns_ring n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, same as xnr
xc_sd iref_sd vcn ns_sd vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, keeps 0.5 V of headroom
xn_sd ns_sd n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, same as xnr

* preset select
xi_sel1 sel1 vss vss vdd vdd sel1b sky130_fd_sc_hd__inv_1 $ minimum
xi_sel0 sel0 vss vss vdd vdd sel0b sky130_fd_sc_hd__inv_1 $ minimum
xo_lo sel1 sel0 vss vss vdd vdd en_lo sky130_fd_sc_hd__nor2_1 $ minimum
xo_mid sel1 sel0b vss vss vdd vdd en_mid sky130_fd_sc_hd__nor2_1 $ minimum
xi_lo en_lo vss vss vdd vdd en_lob sky130_fd_sc_hd__inv_1 $ minimum
xi_mid en_mid vss vss vdd vdd en_midb sky130_fd_sc_hd__inv_1 $ minimum
xsn_t12 vsel en_lo t12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xsp_t12 vsel en_lob t12 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xsn_t17 vsel en_mid t17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xsp_t17 vsel en_midb t17 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xsn_t22 vsel sel1 t22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only
xsp_t22 vsel sel1b t22 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a gate only

* vpre buffer bias, cut by pd
xi_pd pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1 $ minimum
xm3 nbs g0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA copy
xpds nbb pd nbs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop
xpdn nbb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the bias off
xbd nbb nbb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low vdsat for the tail at 0.60 V

* vpre buffer, two stages in unity gain
xb1 b1 vpre btail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ weak inversion, input down to 0.60 V
xb2 g1 vsel btail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ weak inversion, input down to 0.60 V
xb3 b1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, 1/20 of xbp
xb4 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, 1/20 of xbp
xbt btail nbb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA tail
xbp vpre g1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 100 uA, sources mA into c2 at start-up
xbn vpre nbb vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=29.0 as=29.0 pd=205.8 ps=205.8 $ 100 uA sink
xbz g1 cz vss sky130_fd_pr__res_high_po_0p35 l=7.37 $ nulling resistor, 8.3 kohm
xbc cz vpre sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF miller against c2 at the output
xpdg g1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the output off

* wire loads
cw_g0 g0 vss 3f
cw_s s vss 5f
cw_n1 n1 vss 10f
cw_vcn vcn vss 10f
cw_vsel vsel vss 5f
cw_g1 g1 vss 3f
cw_vpre vpre vss 10f
cw_nbb nbb vss 5f
.ends bias
