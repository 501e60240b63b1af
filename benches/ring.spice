ring and buffer at the ends of the band bank and the nominal band

.option method=trap
.csparam supply = {vdd}
.csparam nominal_band = 5

vdd vdd 0 {vdd}
vss vss 0 0
vsense_ring vdd vdd_ring 0
vsense_buffer vdd vdd_buffer 0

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

* control voltage through 5 kohm, like the filter output
vset setpoint 0 dc 0.85 ac 1
xrset setpoint vctrl vss sky130_fd_pr__res_high_po_0p35 l=5.2

xring vdd_ring vss vctrl band4 band3 band2 band1 band0 iref ring_out ring_pbias ring
xbuffer vdd_buffer vss ring_out clk buffer
cw_ring_out ring_out vss 5f

* clock root, then retimer clocks, divider and fcount inputs
cw_clk clk vss 200f
cinputs clk vss 60f

.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xbuffer.slice)=0

.include $ROOT/spice/ring.spice
.include $ROOT/spice/buffer.spice

.control
set num_threads=1
let half = supply/2

* input capacitance of vctrl at 1 MHz, behind the 5 kohm
ac lin 1 1meg 1meg
let zin = v(vctrl)/(-i(vset))
let vctrl_cap_ff = 1e15*imag(1/zin)/(2*pi*1e6)
echo "vctrl_cap_ff = $&vctrl_cap_ff"
destroy all

* fastest band at the top of the window, slowest at the bottom, then the nominal band
compose codes values 0 31 5 5 5
compose settings values 1.1 0.6 0.8 0.9 0.85
compose ends values 25e-9 130e-9 60e-9 60e-9 60e-9
let found = vector(5)
let power = vector(2)
let point = 0
while point < 5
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
  let tend = ends[point]
  tran 10p $&tend 0 12p

  * a failed measure leaves the value set here, so it stops the bench
  let tstart = -1
  let tstop = -1
  meas tran tstart when v(clk)=$&half rise=12
  meas tran tstop when v(clk)=$&half rise=20
  if tstart < 0
    echo "ring_block: no 12th clock edge at band $&code, vctrl $&setting V"
    quit 1
  end
  if tstop < 0
    echo "ring_block: no 20th clock edge at band $&code, vctrl $&setting V"
    quit 1
  end
  let found[point] = 8/(tstop - tstart)/1e6
  if point = 4
    let iring = -1
    let ibuffer = -1
    meas tran iring avg i(vsense_ring) from=$&tstart to=$&tstop
    meas tran ibuffer avg i(vsense_buffer) from=$&tstart to=$&tstop
    if iring <= 0
      echo "ring_block: no ring current"
      quit 1
    end
    if ibuffer <= 0
      echo "ring_block: no buffer current"
      quit 1
    end
    let power[0] = iring*supply*1e3
    let power[1] = ibuffer*supply*1e3
  end
  destroy all
  let point = point + 1
end

let f_fastest_mhz = found[0]
let f_slowest_mhz = found[1]
let kvco_mhz_per_v = (found[3] - found[2])/0.1
let f_nominal_mhz = found[4]
let power_ring_mw = power[0]
let power_buffer_mw = power[1]
echo "f_fastest_mhz = $&f_fastest_mhz"
echo "f_slowest_mhz = $&f_slowest_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "f_nominal_mhz = $&f_nominal_mhz"
echo "power_ring_mw = $&power_ring_mw"
echo "power_buffer_mw = $&power_buffer_mw"
.endc
.end
