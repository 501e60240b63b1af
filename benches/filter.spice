filter: loop filter values from the kit devices and hold settling

.option method=trap
.include $ROOT/spice/filter.spice

vdd vdd 0 {vdd}
vss vss 0 0

* impedance at cp, hold low, driven through 1 Mohm; 40 fF stands for pump, dac and signdet
vholdin_ac holdin_ac 0 0
xbuf_ac holdin_ac vss vss vdd vdd hold_ac sky130_fd_sc_hd__buf_2
vpre_ac presrc_ac 0 0.85
rpre_ac presrc_ac vpre_ac 170
vac acsrc 0 dc 0.85 ac 1
rac acsrc cp_ac 1meg
xf_ac vdd vss hold_ac vpre_ac cp_ac vctrl_ac filter
cw_cp_ac cp_ac vss 40f
xring_ac vss vctrl_ac vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold settling from 0 V, a preset step, then release
vholdin holdin 0 pwl(0 0 10n 0 10.1n {vdd} 600n {vdd} 600.1n 0)
xbuf holdin vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
vpre presrc 0 pwl(0 0.60 300n 0.60 300.5n 1.10)
rpre presrc vpre 170
xf vdd vss hold vpre cp vctrl filter
cw_cp cp vss 40f
xring vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ic v(cp)=0 v(xf.zero)=0 v(vctrl)=0

.control
set num_threads=1

* total capacitance at 100 Hz
ac lin 1 100 100
let y = (v(acsrc)-v(cp_ac))/1e6/v(cp_ac)
let ctot = imag(y)/(2*pi*frequency)

* c1 at 1 GHz, where r1 and r3 isolate c2 and c3
ac lin 1 1e9 1e9
let y = (v(acsrc)-v(cp_ac))/1e6/v(cp_ac)
let c1 = real(y/(j(2*pi*frequency)))

* c2 and c3 from the node voltages at 1 MHz, then r1 and r3
ac lin 1 1e6 1e6
let w = 2*pi*frequency
let y = (v(acsrc)-v(cp_ac))/1e6/v(cp_ac)
let r = y/j(w) - ac2.c1
let a = v(xf_ac.zero)/v(cp_ac)
let b = v(vctrl_ac)/v(cp_ac)
let det = real(a)*imag(b) - imag(a)*real(b)
let c2 = (real(r)*imag(b) - imag(r)*real(b))/det
let c3 = (real(a)*imag(r) - imag(a)*real(r))/det
let r1 = imag(v(cp_ac)/v(xf_ac.zero))/(w*c2)
let r3 = imag(v(cp_ac)/v(vctrl_ac))/(w*c3)

let c1_pf = real(ac2.c1)*1e12
let c2_pf = real(c2)*1e12
let c3_pf = real(c3)*1e12
let ctot_pf = real(ac1.ctot)*1e12
let r1_kohm = real(r1)/1e3
let r3_kohm = real(r3)/1e3
let f_zero_khz = 1/(2*pi*real(r1)*real(c2))/1e3
let f_pole_mhz = (real(ac2.c1)+real(c2))/(2*pi*real(r1)*real(ac2.c1)*real(c2))/1e6
let f_ripple_mhz = 1/(2*pi*real(r3)*real(c3))/1e6
* drawn geometry of spice/filter.spice
let mim_area_um2 = 21*21 + 40*29.9*30 + 14.1*14.1
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
echo "ctot_pf = $&ctot_pf"
echo "r1_kohm = $&r1_kohm"
echo "r3_kohm = $&r3_kohm"
echo "f_zero_khz = $&f_zero_khz"
echo "f_pole_mhz = $&f_pole_mhz"
echo "f_ripple_mhz = $&f_ripple_mhz"
echo "mim_area_um2 = $&mim_area_um2"

* hold settling to 0.1 % of the step
tran 0.1n 800n
meas tran t_hold when v(hold)=0.9 rise=1
meas tran t_cp_start when v(cp)=0.5994 rise=1
meas tran t_zero_start when v(xf.zero)=0.5994 rise=1
meas tran t_zero_step when v(xf.zero)=1.0995 rise=1
meas tran t_cp_step when v(cp)=1.0995 rise=1
meas tran v_held find v(cp) at=595n
meas tran v_released find v(cp) at=700n
let hold_settle_ns = (max(t_cp_start, t_zero_start) - t_hold)*1e9
let step_settle_ns = (max(t_cp_step, t_zero_step) - 300e-9)*1e9
let release_step_mv = (v_released - v_held)*1e3
echo "hold_settle_ns = $&hold_settle_ns"
echo "step_settle_ns = $&step_settle_ns"
echo "release_step_mv = $&release_step_mv"
.endc
.end
