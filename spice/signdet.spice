.subckt signdet vdd vss in sa sb sign o5 o4 o3 o2 o1 o0

* tie cell
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1 $ d input of the sample flip-flops

* sample state, set by the sa and sb edges and cleared after each decision
xfa sa hi clrb vss vss vdd vdd ha sky130_fd_sc_hd__dfrtp_1 $ edge holds a, whatever the width of sa
xfb sb hi clrb vss vss vdd vdd hb sky130_fd_sc_hd__dfrtp_1 $ edge holds b, whatever the width of sb
xita ha vss vss vdd vdd tra sky130_fd_sc_hd__inv_1 $ switch gate a
xida tra vss vss vdd vdd dma sky130_fd_sc_hd__inv_1 $ dummy gate a, turns on after the switch opens
xitb hb vss vss vdd vdd trb sky130_fd_sc_hd__inv_1 $ switch gate b, matches a
xidb trb vss vss vdd vdd dmb sky130_fd_sc_hd__inv_1 $ dummy gate b, matches a

* sampling capacitors, bottom plate on in, top plates reset to vss while tracking
xca pa in sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, kT/C 144 uV a sample
xcb pb in sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, matches a
xsa pa tra vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low resistance against 200 fF
xsb pb trb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches a
xda pa dma pa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half width, takes back the switch charge
xdb pb dmb pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches a

* bias
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
xrbias pbias vss vss sky130_fd_pr__res_high_po_0p35 l=27 $ 25 kohm sets the bias current

* preamplifier, pmos pair at a common mode near vss
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
xpa oa pa tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for gain, long for matching
xpb ob pb tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches a
xra oa ta vss sky130_fd_pr__res_high_po_0p35 l=23 $ with its tap section 42 kohm, 0.3 V common mode keeps the pair saturated
xrta ta vss vss sky130_fd_pr__res_high_po_0p35 l=22 $ half the load, where the trim current enters, so that slow-cold, the weakest condition, steps near 0.9 mV
xrb ob tb vss sky130_fd_pr__res_high_po_0p35 l=23 $ matches a
xrtb tb vss vss sky130_fd_pr__res_high_po_0p35 l=22 $ matches a
xeq oa trb ob vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equalises until b is held

* offset trim, two's complement: binary currents from the preamplifier bias into a load tap
* o4 to o0 raise ob and o5 raises oa, so a positive code acts as a positive sampled difference
xto0 so0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=11 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit, about 0.25 uA
xto1 so1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=11 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two units
xto2 so2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=11 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four units
xto3 so3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=11 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ eight units
xto4 so4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=11 ad=1.95 as=1.95 pd=14.02 ps=14.02 $ sixteen units
xto5 so5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=11 ad=3.90 as=3.90 pd=27.46 ps=27.46 $ thirty-two units, the sign bit
xso0 so0 o0 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the tap sits near vss
xso1 so1 o1 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the tap sits near vss
xso2 so2 o2 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the tap sits near vss
xso3 so3 o3 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the tap sits near vss
xso4 so4 o4 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the tap sits near vss
xso5 so5 o5 ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the tap sits near vss
xdso1 vdd vss ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy off switch, both taps carry five
xdso2 vdd vss ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy off switch, both taps carry five
xdso3 vdd vss ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy off switch, both taps carry five
xdso4 vdd vss ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy off switch, both taps carry five

* latch clock and clear
xdclk hb vss vss vdd vdd hbd sky130_fd_sc_hd__dlygate4sd3_1 $ preamplifier settles after b is held
xclk hbd vss vss vdd vdd latb sky130_fd_sc_hd__inv_2 $ drives the first stage
xclk2 latb vss vss vdd vdd lat sky130_fd_sc_hd__inv_2 $ drives the second stage after the first
xdclr latb vss vss vdd vdd clrd sky130_fd_sc_hd__dlygate4sd3_1 $ first part of the evaluation window
xdclr2 clrd vss vss vdd vdd clre sky130_fd_sc_hd__dlygate4sd3_1 $ second part
xdclr3 clre vss vss vdd vdd clrb sky130_fd_sc_hd__dlygate4sd1_1 $ lengthens the evaluation window for slow decisions at ss

* first stage, pmos input for the low common mode, integrates onto fa and fb
xt1 lt latb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast integration
xia fa oa lt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ area for offset, light load on the preamplifier
xib fb ob lt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches a
xrfa fa latb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, reset only
xrfb fb latb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, reset only

* second stage, cross-coupled inverters held high until fa or fb rises
xt2 l2 lat vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ weak against xmqa and xmqb, so that fa and fb decide
xnqa qa qb l2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area, so that the second stage adds little offset
xnqb qb qa l2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches a
xpqa qa qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area, so that the second stage adds little offset
xpqb qb qa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches a
xmqa qa fa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds qa high against the tail until fa rises
xmqb qb fb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches a

* decision, la or lb rises
xnla la qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ resets la
xpla la qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so that la rises only when qa has fallen well below vdd/2
xnlb lb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches a
xplb lb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches a

* set-reset latch holds the decision until the next one
xsra lb signb vss vss vdd vdd sign sky130_fd_sc_hd__nor2_2 $ drives the logic input, at most two gates after the latch
xsrb la sign vss vss vdd vdd signb sky130_fd_sc_hd__nor2_2 $ matches a
xoutb signb vss vss vdd vdd signd sky130_fd_sc_hd__buf_2 $ matches the load on sign

* wire loads
cw_pa pa vss 2f
cw_pb pb vss 2f
cw_oa oa vss 2f
cw_ob ob vss 2f
cw_la la vss 1f
cw_lb lb vss 1f
cw_latb latb vss 3f
cw_lat lat vss 2f
cw_fa fa vss 1f
cw_fb fb vss 1f
cw_qa qa vss 1f
cw_qb qb vss 1f
cw_clrb clrb vss 3f
cw_clre clre vss 1f
cw_tail tail vss 2f
.ends signdet
