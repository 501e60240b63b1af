.subckt pump_dac vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0
+ icp3 icp2 icp1 icp0 iref_cp iref_dac out

* pump
* reference from the 10 uA iref sink
xpi iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units of 1.25 uA, long for matching
xpb nref iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed 100 uA part, 8 units
xp3 l3 iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp3, 8 units
xp2 l2 iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp2, 4 units
xp1 l1 iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp1, 2 units
xp0 l0 iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp0, 1 unit
xs3 l3 icp3 nref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xs2 l2 icp2 nref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xs1 l1 icp1 nref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xs0 l0 icp0 nref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V

* cascode biases
xpc vcn iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the vcn diode
xvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, vcn one vdsat above the cascode
xvcpn vcp nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ code-scaled sink, tracks the up overdrive
xvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ narrow, vcp one vdsat below the cascode

* dn reference stack, one tenth of the dn sink
xwr nref vdd xr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica of the on switch
xcr xr vcn sr vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/10 of the dn cascode
xsr sr nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/10 of the dn sink

* dn sink, cascoded, steered at its drain
xsn sn nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.3 uA/um at code 8, same as the dac units
xcn cn vcn sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for headroom, 2x lmin for output resistance
xdn out dn cn vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ 35 mV at 290 uA
xdnd vdd dnb cn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower to vdd, narrow so that cn sits where the on switch holds it at 0.85 V

* up source, cascoded, steered at its drain
xsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for headroom at 1.25 V
xcp cp vcp sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for headroom, 2x lmin for output resistance
xup out upb cp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low drop at 290 uA
xupd vss up cp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower to vss, half the switch: its larger vds lowers vt, so cp sits where the on switch holds it

* replica branch, one tenth, drain held at v(out)
xspr spr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/10 of the up source
xcpr cpr vcp spr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/10 of the up cascode
xupr rep vss cpr vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ 1/10 of the on up switch
xdnr rep vdd cnr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/10 of the on dn switch
xcnr cnr vcn snr vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/10 of the dn cascode
xsnr snr nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/10 of the dn sink

* replica amplifier, first stage of a two-stage loop with the replica source
xat tail nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 7 uA tail
xa1 a1 rep tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, input down to 0.45 V
xa2 vbp outf tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, input down to 0.45 V
xa3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt keeps the pair out of triode at 1.25 V
xa4 vbp a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt keeps the pair out of triode at 1.25 V
xcc vbp rep sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF miller, loop near 10 MHz
* out reaches the amplifier through a 100 ns low pass, so that the ripple of each comparison
* does not move vbp while UP is on
xrf out outf vss sky130_fd_pr__res_high_po_0p35 l=108 $ about 100 kohm
xcf outf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* dac
* reference from the 10 uA iref sink, scaled by the pump code as in the pump
xdpi iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units of 1.25 uA, as in the pump
xdpb n1 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed part, 8 units
xdp3 dl3 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp3, 8 units
xdp2 dl2 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp2, 4 units
xdp1 dl1 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp1, 2 units
xdp0 dl0 iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp0, 1 unit
xds3 dl3 icp3 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xds2 dl2 icp2 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xds1 dl1 icp1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xds0 dl0 icp0 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xdn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=100 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 100 trim units, long for matching

* gain trim, 1 % of the reference a unit, two's complement
xdtf p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=68 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fixed 68 % part
xdt5 d5 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 %
xdt4 d4 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 %
xdt3 d3 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 %
xdt2 d2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 %
xdt1 d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 %
xdt0 d0 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 %
xdw5 d5 g5n p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch, on for g5 low
xdw4 d4 g4 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xdw3 d3 g3 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xdw2 d2 g2 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xdw1 d1 g1 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xdw0 d0 g0 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xdg5 g5 vss vss vdd vdd g5n sky130_fd_sc_hd__inv_1
xdpt p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units take the trimmed current
xdp3r nrd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5/8 of it, 8 lsb into the reference stack

* cascode bias, as in the pump
xdpc dvcn iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the vcn diode
xdvcn dvcn dvcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and long, vcn one vdsat above the cascode

* reference stack, one thermometer unit
xdwr nrd vdd dxr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ replica of the on switch
xdcr dxr dvcn dsr vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as a unit cascode
xdsr dsr nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as a unit sink, 3.1 uA/um like the pump dn

* sinks, cascoded, steered at the drain between out and vdd
xds_t0 s_t0 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xdc_t0 c_t0 dvcn s_t0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xdo_t0 out on_t0 c_t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_t0 vdd off_t0 c_t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xds_t1 s_t1 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xdc_t1 c_t1 dvcn s_t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xdo_t1 out on_t1 c_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_t1 vdd off_t1 c_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xds_t2 s_t2 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xdc_t2 c_t2 dvcn s_t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xdo_t2 out on_t2 c_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_t2 vdd off_t2 c_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xds_t3 s_t3 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xdc_t3 c_t3 dvcn s_t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xdo_t3 out on_t3 c_t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_t3 vdd off_t3 c_t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xds_t4 s_t4 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xdc_t4 c_t4 dvcn s_t4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xdo_t4 out on_t4 c_t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_t4 vdd off_t4 c_t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xds_t5 s_t5 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xdc_t5 c_t5 dvcn s_t5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xdo_t5 out on_t5 c_t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_t5 vdd off_t5 c_t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xds_t6 s_t6 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xdc_t6 c_t6 dvcn s_t6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xdo_t6 out on_t6 c_t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_t6 vdd off_t6 c_t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xds_b2 s_b2 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 lsb, pump dn density and length
xdc_b2 c_b2 dvcn s_b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode at pump dn density
xdo_b2 out on_b2 c_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_b2 vdd off_b2 c_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xds_b1 s_b1 nrd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 lsb, pump dn density and length
xdc_b1 c_b1 dvcn s_b1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode at pump dn density
xdo_b1 out on_b1 c_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_b1 vdd off_b1 c_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xds_b0 s_b0 nrd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 lsb, pump dn density and length
xdc_b0 c_b0 dvcn s_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cascode at pump dn density
xdo_b0 out on_b0 c_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xdd_b0 vdd off_b0 c_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running

* steering logic, make before break at both dacen edges
xda_t0 dacen t0 vss vss vdd vdd nb_t0 sky130_fd_sc_hd__nand2_1
xdi_t0 nb_t0 vss vss vdd vdd on_t0 sky130_fd_sc_hd__inv_1
xdf_t0 dacen on_t0 vss vss vdd vdd off_t0 sky130_fd_sc_hd__nand2_1
xda_t1 dacen t1 vss vss vdd vdd nb_t1 sky130_fd_sc_hd__nand2_1
xdi_t1 nb_t1 vss vss vdd vdd on_t1 sky130_fd_sc_hd__inv_1
xdf_t1 dacen on_t1 vss vss vdd vdd off_t1 sky130_fd_sc_hd__nand2_1
xda_t2 dacen t2 vss vss vdd vdd nb_t2 sky130_fd_sc_hd__nand2_1
xdi_t2 nb_t2 vss vss vdd vdd on_t2 sky130_fd_sc_hd__inv_1
xdf_t2 dacen on_t2 vss vss vdd vdd off_t2 sky130_fd_sc_hd__nand2_1
xda_t3 dacen t3 vss vss vdd vdd nb_t3 sky130_fd_sc_hd__nand2_1
xdi_t3 nb_t3 vss vss vdd vdd on_t3 sky130_fd_sc_hd__inv_1
xdf_t3 dacen on_t3 vss vss vdd vdd off_t3 sky130_fd_sc_hd__nand2_1
xda_t4 dacen t4 vss vss vdd vdd nb_t4 sky130_fd_sc_hd__nand2_1
xdi_t4 nb_t4 vss vss vdd vdd on_t4 sky130_fd_sc_hd__inv_1
xdf_t4 dacen on_t4 vss vss vdd vdd off_t4 sky130_fd_sc_hd__nand2_1
xda_t5 dacen t5 vss vss vdd vdd nb_t5 sky130_fd_sc_hd__nand2_1
xdi_t5 nb_t5 vss vss vdd vdd on_t5 sky130_fd_sc_hd__inv_1
xdf_t5 dacen on_t5 vss vss vdd vdd off_t5 sky130_fd_sc_hd__nand2_1
xda_t6 dacen t6 vss vss vdd vdd nb_t6 sky130_fd_sc_hd__nand2_1
xdi_t6 nb_t6 vss vss vdd vdd on_t6 sky130_fd_sc_hd__inv_1
xdf_t6 dacen on_t6 vss vss vdd vdd off_t6 sky130_fd_sc_hd__nand2_1
xda_b2 dacen b2 vss vss vdd vdd nb_b2 sky130_fd_sc_hd__nand2_1
xdi_b2 nb_b2 vss vss vdd vdd on_b2 sky130_fd_sc_hd__inv_1
xdf_b2 dacen on_b2 vss vss vdd vdd off_b2 sky130_fd_sc_hd__nand2_1
xda_b1 dacen b1 vss vss vdd vdd nb_b1 sky130_fd_sc_hd__nand2_1
xdi_b1 nb_b1 vss vss vdd vdd on_b1 sky130_fd_sc_hd__inv_1
xdf_b1 dacen on_b1 vss vss vdd vdd off_b1 sky130_fd_sc_hd__nand2_1
xda_b0 dacen b0 vss vss vdd vdd nb_b0 sky130_fd_sc_hd__nand2_1
xdi_b0 nb_b0 vss vss vdd vdd on_b0 sky130_fd_sc_hd__inv_1
xdf_b0 dacen on_b0 vss vss vdd vdd off_b0 sky130_fd_sc_hd__nand2_1

.ends
