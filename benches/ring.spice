ring and buffer over the band bank and the lock window

.option method=trap
.csparam supply = {vdd}
.param nominal_band = 12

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

* control voltage, 5 kohm like the filter output
vset setpoint 0 0.85
xrset setpoint vctrl vss sky130_fd_pr__res_high_po_0p35 l=5.2

xring vdd_ring vss vctrl band4 band3 band2 band1 band0 iref ring_out ring
xbuffer vdd_buffer vss ring_out clk buffer

* clock root, retimer clocks, divider and fcount inputs
cw_clk clk vss 200f
cinputs clk vss 60f

.ic v(xring.n1)=0 v(xring.n2)=1.8

.include $ROOT/spice/ring.spice
.include $ROOT/spice/buffer.spice

.control
set num_threads=1
let half = supply/2
foreach code 0 4 8 16 31
  let c = $code
  let b0 = supply*(c - 2*floor(c/2))
  let b1 = supply*(floor(c/2) - 2*floor(c/4))
  let b2 = supply*(floor(c/4) - 2*floor(c/8))
  let b3 = supply*(floor(c/8) - 2*floor(c/16))
  let b4 = supply*floor(c/16)
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  alter vcode3 dc = $&b3
  alter vcode4 dc = $&b4
  foreach v 0.6 0.85 1.1
    alter vset dc = $v
    shell date +%s.%N
    tran 10p 30n 0 10p
    meas tran tstart when v(clk)=$&half rise=5
    meas tran tstop when v(clk)=$&half rise=15
    meas tran iring avg i(vsense_ring) from=$&tstart to=$&tstop
    meas tran ibuffer avg i(vsense_buffer) from=$&tstart to=$&tstop
    let f = 10/(tstop - tstart)/1e6
    let pr = iring*supply*1e3
    let pb = ibuffer*supply*1e3
    echo "band $code vctrl $v f_mhz $&f ring_mw $&pr buffer_mw $&pb"
    destroy all
  end
end
.endc
.end
