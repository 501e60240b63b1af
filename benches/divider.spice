divider and retimer at 1.1 and 0.55 GHz, modulus from the loop's stimulus

.option method=trap
vdd vdd 0 {vdd}
vss vss 0 0

* ring-like clock: 1.1 GHz, then 0.55 GHz from 301.55 ns, switched while both sources are low
vfast fast 0 pulse(0 {vdd} 0 50p 50p 404.5p 909.1p)
vslow slow 0 pulse(0 {vdd} 0 50p 50p 859.1p 1818.2p)
vsel sel 0 pwl(0 0 301.5n 0 301.55n {vdd})
xmux fast slow sel vss vss vdd vdd ckm sky130_fd_sc_hd__mux2_1
xck1 ckm vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_8
cw_ck ck vss 20f

* divider and retimer
xdiv vdd vss ck p4 p3 p2 p1 p0 divraw divider
xret vdd vss ck divraw div dnoff dacen sa sb dck retimer

* loads: dac switch gates, pfd gates, sign detector switches
cl_dacen dacen vss 30f
xpfd div vdd vdd vss vss vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
xdn dnoff vss vss vss vdd vdd dnq sky130_fd_sc_hd__or2_1
cl_sa sa vss 10f
cl_sb sb vss 10f
xdckb dck vss vss vdd vdd dckb sky130_fd_sc_hd__buf_2
cw_dckb dckb vss 5f

* modulator stand-in clocked by dck: about 300 ps clock-to-q, then buf_2 into the divider
adck [dckb] [dckd] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
astim [dckd] [pd4 pd3 pd2 pd1 pd0] stimulus
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/divider_stimulus.vvp"] delay=100p
ap [pd4 pd3 pd2 pd1 pd0] [pa4 pa3 pa2 pa1 pa0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
xpb4 pa4 vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
xpb3 pa3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xpb2 pa2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xpb1 pa1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xpb0 pa0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
cw_p4 p4 vss 5f
cw_p3 p3 vss 5f
cw_p2 p2 vss 5f
cw_p1 p1 vss 5f
cw_p0 p0 vss 5f

.include $ROOT/spice/divider.spice

.control
set num_threads=1
shell mkdir -p $ROOT/build
shell iverilog -g2012 -o $ROOT/build/divider_stimulus.vvp $ROOT/benches/divider_stimulus.sv
tran 20p 20n 0 18p
rusage
wrdata /tmp/dv/dbg2.txt v(xdiv.ck3) v(xdiv.ck4) v(xdiv.mod4) v(xdiv.xc3.mx) v(xdiv.xc3.my) v(xdiv.xc3.mz) v(xdiv.mod3) v(xdiv.hold) v(xdiv.xc3.ms2) v(xdiv.xc3.ms3)
.endc
.end
