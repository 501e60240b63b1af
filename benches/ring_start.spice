ring: start from rest in every band, bias, slow path held and buffer as the core joins them

.option method=trap
.param code=0 kick=1f ramp=0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* supply at once for the operating point, or ramped from 0 in 100 ns
vdd vdd 0 pwl(0 {(1-ramp)*vdd} 100n {vdd})
vss vss 0 0

* bias out of power-down, middle preset on vpre; hold ties vctrl to it through the filter
vpd pd 0 0
xbias vdd vss pd vss vdd iref_cp iref_dac iref_ring iref_sd vpre bias
xload_cp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_sd iref_sd iref_sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfilter vdd vss vdd vpre cp vctrl filter

* band code through logic buffers
vcode4 code4 0 {b4*vdd}
vcode3 code3 0 {b3*vdd}
vcode2 code2 0 {b2*vdd}
vcode1 code1 0 {b1*vdd}
vcode0 code0 0 {b0*vdd}
xdrive4 code4 vss vss vdd vdd band4 sky130_fd_sc_hd__buf_2
xdrive3 code3 vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xdrive2 code2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xdrive1 code1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xdrive0 code0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout itune ring
xslow vdd vss vctrl vss itune slowtune
xbuffer vdd vss ringout ck buffer
cw_ringout ringout vss 5f
cload ck vss 200f
cinputs ck vss 60f

* a small charge on the ring's output 5 ns in, a probe of the rest point's stability
ikick ringout 0 pulse(0 {kick/100p} 5n 20p 20p 80p 1)

.include $ROOT/spice/slowtune.spice

.control
set num_threads=1

* from the operating point: each band must be oscillating 100 ns later
set started = 0
set resting = 0
let b = 0
while b le 31
  alterparam code = $&b
  reset
  tran 20p 100n 0 50p
  let top = -1
  let bottom = -1
  meas tran top max v(ck) from=70n to=100n
  meas tran bottom min v(ck) from=70n to=100n
  if (top lt 0) or (bottom lt -0.5)
    echo "error: ck not read in band $&b"
    quit 1
  end
  let swing = top - bottom
  echo "swing_b{$&b}_v = $&swing"
  if swing gt v(vdd)[0]/2
    let n = $started + 1
    set started = $&n
  else
    let n = $resting + 1
    set resting = $&n
    echo "band $&b at rest: ck between $&bottom and $&top V"
  end
  let b = b + 1
end
echo "bands_started = $started"
echo "bands_at_rest = $resting"

* from a supply ramp with no initial condition, in the fastest band
alterparam code = 0
alterparam ramp = 1
reset
tran 20p 2u 0 50p
let top = -1
let bottom = -1
meas tran top max v(ck) from=1.9u to=2u
meas tran bottom min v(ck) from=1.9u to=2u
if (top lt 0) or (bottom lt -0.5)
  echo "error: ck not read after the supply ramp"
  quit 1
end
let swing = top - bottom
echo "ramp_swing_b0_v = $&swing"
.endc
.end
