.subckt buffer vdd vss in out

* self-biased input stage
xcin in slice sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ ac coupling, well above the slicer gate
xrbias first slice vss sky130_fd_pr__res_high_po_0p35 l=100 $ corner well below 550 MHz
xpslice first slice vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, trip point set by feedback
xnslice first slice vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, trip point set by feedback

* taper to the clock root
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout 3
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 3
xp3 third second vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ fanout 3
xn3 third second vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout 3
xp4 out third vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ drives 260 fF
xn4 out third vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives 260 fF

* wiring
cw_slice slice vss 2f
cw_first first vss 2f
cw_second second vss 2f
cw_third third vss 2f
cw_out out vss 2f
.ends
