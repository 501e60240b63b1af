.subckt dac vdd vss dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0 icp3 icp2 icp1 icp0 iref out

* reference from the 10 uA iref sink, scaled by the pump code as in the pump
xpi iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units of 1.25 uA, as in the pump
xpb n1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed part, 8 units
xp3 l3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp3, 8 units
xp2 l2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp2, 4 units
xp1 l1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp1, 2 units
xp0 l0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp0, 1 unit
xs3 l3 icp3 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xs2 l2 icp2 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xs1 l1 icp1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xs0 l0 icp0 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=100 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 100 trim units, long for matching

* gain trim, 1 % of the reference a unit, two's complement
xtf p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=68 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fixed 68 % part
xt5 d5 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 %
xt4 d4 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 %
xt3 d3 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 %
xt2 d2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 %
xt1 d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 %
xt0 d0 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 %
xw5 d5 g5n p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch, on for g5 low
xw4 d4 g4 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xw3 d3 g3 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xw2 d2 g2 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xw1 d1 g1 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xw0 d0 g0 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trim switch
xg5 g5 vss vss vdd vdd g5n sky130_fd_sc_hd__inv_1
xpt p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units take the trimmed current
xp3r nrd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5/8 of it, 8 lsb into the reference stack

* cascode bias, as in the pump
xpc vcn iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the vcn diode
xvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and long, vcn one vdsat above the cascode

* reference stack, one thermometer unit
xwr nrd vdd xr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ replica of the on switch
xcr xr vcn sr vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as a unit cascode
xsr sr nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as a unit sink, 3.1 uA/um like the pump dn

* sinks, cascoded, steered at the drain between out and vdd
xs_t0 s_t0 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xc_t0 c_t0 vcn s_t0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xo_t0 out on_t0 c_t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_t0 vdd off_t0 c_t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xs_t1 s_t1 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xc_t1 c_t1 vcn s_t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xo_t1 out on_t1 c_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_t1 vdd off_t1 c_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xs_t2 s_t2 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xc_t2 c_t2 vcn s_t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xo_t2 out on_t2 c_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_t2 vdd off_t2 c_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xs_t3 s_t3 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xc_t3 c_t3 vcn s_t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xo_t3 out on_t3 c_t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_t3 vdd off_t3 c_t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xs_t4 s_t4 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xc_t4 c_t4 vcn s_t4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xo_t4 out on_t4 c_t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_t4 vdd off_t4 c_t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xs_t5 s_t5 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xc_t5 c_t5 vcn s_t5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xo_t5 out on_t5 c_t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_t5 vdd off_t5 c_t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xs_t6 s_t6 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 lsb, pump dn density and length
xc_t6 c_t6 vcn s_t6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at pump dn density
xo_t6 out on_t6 c_t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_t6 vdd off_t6 c_t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xs_b2 s_b2 nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 lsb, pump dn density and length
xc_b2 c_b2 vcn s_b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode at pump dn density
xo_b2 out on_b2 c_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_b2 vdd off_b2 c_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xs_b1 s_b1 nrd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 lsb, pump dn density and length
xc_b1 c_b1 vcn s_b1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode at pump dn density
xo_b1 out on_b1 c_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_b1 vdd off_b1 c_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running
xs_b0 s_b0 nrd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 lsb, pump dn density and length
xc_b0 c_b0 vcn s_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cascode at pump dn density
xo_b0 out on_b0 c_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least injection
xd_b0 vdd off_b0 c_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ follower to vdd keeps the sink running

* steering logic, make before break at both dacen edges
xa_t0 dacen t0 vss vss vdd vdd nb_t0 sky130_fd_sc_hd__nand2_1
xi_t0 nb_t0 vss vss vdd vdd on_t0 sky130_fd_sc_hd__inv_1
xf_t0 dacen on_t0 vss vss vdd vdd off_t0 sky130_fd_sc_hd__nand2_1
xa_t1 dacen t1 vss vss vdd vdd nb_t1 sky130_fd_sc_hd__nand2_1
xi_t1 nb_t1 vss vss vdd vdd on_t1 sky130_fd_sc_hd__inv_1
xf_t1 dacen on_t1 vss vss vdd vdd off_t1 sky130_fd_sc_hd__nand2_1
xa_t2 dacen t2 vss vss vdd vdd nb_t2 sky130_fd_sc_hd__nand2_1
xi_t2 nb_t2 vss vss vdd vdd on_t2 sky130_fd_sc_hd__inv_1
xf_t2 dacen on_t2 vss vss vdd vdd off_t2 sky130_fd_sc_hd__nand2_1
xa_t3 dacen t3 vss vss vdd vdd nb_t3 sky130_fd_sc_hd__nand2_1
xi_t3 nb_t3 vss vss vdd vdd on_t3 sky130_fd_sc_hd__inv_1
xf_t3 dacen on_t3 vss vss vdd vdd off_t3 sky130_fd_sc_hd__nand2_1
xa_t4 dacen t4 vss vss vdd vdd nb_t4 sky130_fd_sc_hd__nand2_1
xi_t4 nb_t4 vss vss vdd vdd on_t4 sky130_fd_sc_hd__inv_1
xf_t4 dacen on_t4 vss vss vdd vdd off_t4 sky130_fd_sc_hd__nand2_1
xa_t5 dacen t5 vss vss vdd vdd nb_t5 sky130_fd_sc_hd__nand2_1
xi_t5 nb_t5 vss vss vdd vdd on_t5 sky130_fd_sc_hd__inv_1
xf_t5 dacen on_t5 vss vss vdd vdd off_t5 sky130_fd_sc_hd__nand2_1
xa_t6 dacen t6 vss vss vdd vdd nb_t6 sky130_fd_sc_hd__nand2_1
xi_t6 nb_t6 vss vss vdd vdd on_t6 sky130_fd_sc_hd__inv_1
xf_t6 dacen on_t6 vss vss vdd vdd off_t6 sky130_fd_sc_hd__nand2_1
xa_b2 dacen b2 vss vss vdd vdd nb_b2 sky130_fd_sc_hd__nand2_1
xi_b2 nb_b2 vss vss vdd vdd on_b2 sky130_fd_sc_hd__inv_1
xf_b2 dacen on_b2 vss vss vdd vdd off_b2 sky130_fd_sc_hd__nand2_1
xa_b1 dacen b1 vss vss vdd vdd nb_b1 sky130_fd_sc_hd__nand2_1
xi_b1 nb_b1 vss vss vdd vdd on_b1 sky130_fd_sc_hd__inv_1
xf_b1 dacen on_b1 vss vss vdd vdd off_b1 sky130_fd_sc_hd__nand2_1
xa_b0 dacen b0 vss vss vdd vdd nb_b0 sky130_fd_sc_hd__nand2_1
xi_b0 nb_b0 vss vss vdd vdd on_b0 sky130_fd_sc_hd__inv_1
xf_b0 dacen on_b0 vss vss vdd vdd off_b0 sky130_fd_sc_hd__nand2_1

cw_out out vss 8f
cw_dacen dacen vss 10f
cw_nrd nrd vss 5f
cw_vcn vcn vss 5f
cw_n1 n1 vss 3f
cw_p2 p2 vss 3f
.ends
