retimer windows at 965.625 MHz with the loop's loads

.option method=trap
.param tvco=1.0356n
vdd vdd 0 {vdd}
vss vss 0 0

* ring clock through kit buffers
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tvco/2-50p} {tvco})
xck1 clk vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_8
cw_ck ck vss 20f

* divider pulse: one period wide every 19 periods, changing about 0.2 ns after ck as the first cell does
vdivraw divsrc 0 pulse(0 {vdd} {2*tvco+0.3n} 60p 60p {tvco-60p} {19*tvco})
xdivraw divsrc vss vss vdd vdd divraw sky130_fd_sc_hd__buf_1
cw_divraw divraw vss 4f

xret vdd vss ck divraw div dnoff dacen sa sb dck retimer

* loads: dac switch gates, pfd flip-flop clock and or gate, sign detector switches, logic buffer
cl_dacen dacen vss 30f
xpfd div vdd vdd vss vss vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
xdn dnoff vss vss vss vdd vdd dnq sky130_fd_sc_hd__or2_1
cl_sa sa vss 10f
cl_sb sb vss 10f
xdckb dck vss vss vdd vdd dckb sky130_fd_sc_hd__buf_2
cw_dckb dckb vss 5f

.control
set num_threads=1
tran 10p 64n 0 20p
let tvco = 1.0356n

* third comparison; delays are taken after the ring edge that launched each window edge
meas tran ckfirst when v(ck)=0.9 rise=1
meas tran sarise when v(sa)=0.9 rise=3
meas tran safall when v(sa)=0.9 fall=3
meas tran dacenrise when v(dacen)=0.9 rise=1 from=$&sarise
meas tran dacenfall when v(dacen)=0.9 fall=1 from=$&sarise
meas tran dnoffrise when v(dnoff)=0.9 rise=1 from=$&sarise
meas tran dnofffall when v(dnoff)=0.9 fall=1 from=$&sarise
meas tran divrise when v(div)=0.9 rise=1 from=$&sarise
meas tran sbrise when v(sb)=0.9 rise=1 from=$&sarise
meas tran dckrise when v(dck)=0.9 rise=1 from=$&sarise
let edges = vector(9)
let edges[0] = sarise
let edges[1] = safall
let edges[2] = dacenrise
let edges[3] = dacenfall
let edges[4] = dnoffrise
let edges[5] = dnofffall
let edges[6] = divrise
let edges[7] = sbrise
let edges[8] = dckrise
let delay = 1e12*(edges - ckfirst - tvco*floor((edges - ckfirst)/tvco))
let launch = floor((edges - ckfirst)/tvco)
let sa_rise_ps = delay[0]
let dacen_rise_ps = delay[2]
let dacen_fall_ps = delay[3]
let dnoff_rise_ps = delay[4]
let dnoff_fall_ps = delay[5]
let div_rise_ps = delay[6]
let sb_rise_ps = delay[7]
let dck_rise_ps = delay[8]
let sa_width_periods = (safall - sarise)/tvco
let dacen_width_periods = (dacenfall - dacenrise)/tvco
let dnoff_width_periods = (dnofffall - dnoffrise)/tvco
let dacen_start_periods = launch[2] - launch[0]
let dnoff_start_periods = launch[4] - launch[0]
let div_start_periods = launch[6] - launch[0]
let dck_start_periods = launch[8] - launch[0]
let skew_max_ps = vecmax(delay) - vecmin(delay)
if dacenfall le dacenrise
  echo "error: dacen edges out of order"
  quit 1
end
echo "sa_rise_ps = $&sa_rise_ps"
echo "dacen_rise_ps = $&dacen_rise_ps"
echo "dacen_fall_ps = $&dacen_fall_ps"
echo "dnoff_rise_ps = $&dnoff_rise_ps"
echo "dnoff_fall_ps = $&dnoff_fall_ps"
echo "div_rise_ps = $&div_rise_ps"
echo "sb_rise_ps = $&sb_rise_ps"
echo "dck_rise_ps = $&dck_rise_ps"
echo "edge_spread_ps = $&skew_max_ps"
echo "sa_width_periods = $&sa_width_periods"
echo "dacen_width_periods = $&dacen_width_periods"
echo "dnoff_width_periods = $&dnoff_width_periods"
echo "dacen_start_periods = $&dacen_start_periods"
echo "dnoff_start_periods = $&dnoff_start_periods"
echo "div_start_periods = $&div_start_periods"
echo "dck_start_periods = $&dck_start_periods"
.endc
.end
