diptych behavioural loop at tt

.param fvco=965.625e6 kvco=150e6 vlock=0.85 icp=200e-6
.param flow={fvco-kvco*vlock} fhigh={fvco+kvco*(1.8-vlock)}

* ring
.model ring_model d_osc(cntl_array=[0 1.8] freq_array=[{flow} {fhigh}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aring vtune vco_d ring_model

* slow tuning path on the kit capacitor, held at its set point until released, then
* integrating vctrl's distance from it; its input adds to vctrl at 1.3 times vctrl's gain
bslow 0 vint i = v(release)*8.4e-8*tanh((v(vctrl) - 0.85)/0.07) + (1 - v(release))*(0.85 - v(vint))*1e-4
xcint vint 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
btune vtune 0 v = v(vctrl) + 1.3*(v(vint) - 0.85)

* divider, retimer, pfd and modulator
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/model/loop_model.vvp" "+ref_start=23.7" "+closed"] delay=1e-12
alogic [vco_d] [release_d ref_d div_d up_d dn_d dacen_d c5 c4 c3 c2 c1 c0] logic_model

.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)
abridge [vco_d release_d ref_d div_d up_d dn_d dacen_d c5 c4 c3 c2 c1 c0] [vco release ref div up dn dacen a5 a4 a3 a2 a1 a0] to_analog

* pump and dac
bpump cp 0 i = {icp}*(v(dn)-v(up)) + {icp/128}*v(dacen)*(32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0))

* filter
vdd vdd 0 {vdd}
vhold hold 0 0
vpre vpre 0 {vlock}
xfilter vdd 0 hold vpre cp vctrl filter
.ic v(cp)={vlock} v(vctrl)={vlock} v(vint)=0.85

.option method=trap
.control
set num_threads=1
set numdgt=15
tran 5p 3u
wrdata loop.txt v(vco) v(ref) v(div) v(cp) v(vctrl) v(dacen)
.endc
.end
