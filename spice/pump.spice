.subckt pump vdd vss up upb dn dnb icp3 icp2 icp1 icp0 iref out

* reference from the 10 uA iref sink
xpi iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units of 1.25 uA, long for matching
xpb nref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed 100 uA part, 8 units
xp3 l3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp3, 8 units
xp2 l2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp2, 4 units
xp1 l1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp1, 2 units
xp0 l0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ icp0, 1 unit
xs3 l3 icp3 nref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xs2 l2 icp2 nref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xs1 l1 icp1 nref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V
xs0 l0 icp0 nref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt, on at ss and -40 C with the source at 0.78 V

* cascode biases
xpc vcn iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the vcn diode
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

cw_out out vss 5f
cw_vbp vbp vss 4f
cw_nref nref vss 4f
cw_vcn vcn vss 3f
cw_vcp vcp vss 3f
cw_rep rep vss 2f
.ends
