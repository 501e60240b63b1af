buffer duty cycle and edges, driven by the ring

.option method=trap
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* 10 uA sink into iref
xrref vdd ref vss sky130_fd_pr__res_high_po_0p35 l=120
xnref ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink iref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band code through logic buffers
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
xdrive0 code0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xdrive1 code1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xdrive2 code2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xdrive3 code3 vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xdrive4 code4 vss vss vdd vdd band4 sky130_fd_sc_hd__buf_2

* control voltage through 5 kohm
vset setpoint 0 0.85
xrset setpoint vctrl vss sky130_fd_pr__res_high_po_0p35 l=5.2

xring vdd vss vctrl band4 band3 band2 band1 band0 iref ring_out ring_pbias ring
xbuffer vdd vss ring_out clk buffer
cw_ring_out ring_out vss 5f

* clock root, nine retimer flip-flops, divider and fcount inputs
cw_clk clk vss 200f
cinputs clk vss 44f
xflop1 clk vss vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 clk vss vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xflop3 clk vss vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xflop4 clk vss vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xflop5 clk vss vss vss vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xflop6 clk vss vss vss vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xflop7 clk vss vss vss vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
xflop8 clk vss vss vss vdd vdd q8 sky130_fd_sc_hd__dfxtp_1
xflop9 clk vss vss vss vdd vdd q9 sky130_fd_sc_hd__dfxtp_1

* the coupling capacitor starts near its running charge
.ic v(xring.n1)=0 v(xring.n2)=1.8 v(xbuffer.slice)=0

.include $ROOT/spice/ring.spice
.include $ROOT/spice/buffer.spice

.control
set num_threads=1
let half = supply/2
let lower = 0.1*supply
let upper = 0.9*supply

* nominal band, then the slowest and the fastest end of the range
compose codes values 7 31 0
compose settings values 0.85 0.6 1.1
let duty = vector(3)
let edges = vector(2)
let point = 0
while point < 3
  let code = codes[point]
  let b0 = supply*(code - 2*floor(code/2))
  let b1 = supply*(floor(code/2) - 2*floor(code/4))
  let b2 = supply*(floor(code/4) - 2*floor(code/8))
  let b3 = supply*(floor(code/8) - 2*floor(code/16))
  let b4 = supply*floor(code/16)
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  alter vcode3 dc = $&b3
  alter vcode4 dc = $&b4
  let setting = settings[point]
  alter vset dc = $&setting
  let tail = 24*(1 + 0.045*code)/1.05e9
  let tend = 40e-9 + tail
  tran 10p $&tend 0 10p

  * ten periods after the coupling capacitor has settled; the tail holds twenty at tt, so that ten fit at slow-cold
  let tailstart = tend - tail
  meas tran first_rise when v(clk)=$&half rise=1 td=$&tailstart
  meas tran tenth_rise when v(clk)=$&half rise=11 td=$&tailstart
  meas tran tenth_fall when v(clk)=$&half fall=10 td=$&first_rise
  let period = (tenth_rise - first_rise)/10
  let duty[point] = 100*((tenth_fall - first_rise)/period - 9)
  let f = 1e-6/period
  let d = duty[point]
  echo "band $&code vctrl $&setting f_mhz $&f duty $&d"
  if point = 0
    meas tran first_fall when v(clk)=$&half fall=1 td=$&first_rise
    meas tran rise_time trig v(clk) val=$&lower rise=1 td=$&first_fall targ v(clk) val=$&upper rise=1 td=$&first_fall
    meas tran fall_time trig v(clk) val=$&upper fall=1 td=$&first_rise targ v(clk) val=$&lower fall=1 td=$&first_rise
    let edges[0] = rise_time*1e12
    let edges[1] = fall_time*1e12
  end
  destroy all
  let point = point + 1
end

let duty_pct = duty[0]
let duty_low_pct = duty[1]
let duty_high_pct = duty[2]
let rise_ps = edges[0]
let fall_ps = edges[1]
echo "duty_pct = $&duty_pct"
echo "duty_low_pct = $&duty_low_pct"
echo "duty_high_pct = $&duty_high_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc
.end
