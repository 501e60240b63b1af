ring and buffer over the band bank and the lock window

.option method=trap
.csparam supply = {vdd}
.csparam record_band = 7
.csparam target_mhz = 965.625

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

xring vdd_ring vss vctrl band4 band3 band2 band1 band0 iref ring_out ring
xbuffer vdd_buffer vss ring_out clk buffer

* clock root, then retimer clocks, divider and fcount inputs
cw_clk clk vss 200f
cinputs clk vss 60f

.ic v(xring.n1)=0 v(xring.n2)=1.8

.include $ROOT/spice/ring.spice
.include $ROOT/spice/buffer.spice

.control
set num_threads=1
let half = supply/2
let low = vector(32)
let mid = vector(32)
let high = vector(32)
let record = vector(3)
let power = vector(2)
echo "band,f_0p60_mhz,f_0p85_mhz,f_1p10_mhz" > ring-bands.csv

* input capacitance of vctrl at 1 MHz, behind the 5 kohm
ac lin 1 1meg 1meg
let zin = v(vctrl)/(-i(vset))
let vctrl_cap_ff = 1e15*imag(1/zin)/(2*pi*1e6)
echo "vctrl_cap_ff = $&vctrl_cap_ff"
destroy all

* every band at the window edges and its middle
let code = 0
while code < 32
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
  let tend = 3e-9 + 25*(1 + 0.045*code)/1.1e9
  let point = 0
  foreach setting 0.6 0.85 1.1
    alter vset dc = $setting
    tran 10p $&tend 0 10p
    meas tran tstart when v(clk)=$&half rise=4
    meas tran tstop when v(clk)=$&half rise=24
    let f = 20/(tstop - tstart)/1e6
    if point = 0
      let low[code] = f
    end
    if point = 1
      let mid[code] = f
    end
    if point = 2
      let high[code] = f
    end
    let point = point + 1
    destroy all
  end
  let fl = low[code]
  let fm = mid[code]
  let fh = high[code]
  echo "$&code,$&fl,$&fm,$&fh" >> ring-bands.csv
  echo "band $&code: $&fl $&fm $&fh MHz"
  let code = code + 1
end

* range and least overlap, code 0 is the fastest band
let f_low_mhz = vecmin(low)
let f_high_mhz = vecmax(high)
let overlap = vector(31)
let code = 0
while code < 31
  let overlap[code] = 100*(high[code+1] - low[code])/low[code]
  let code = code + 1
end
let overlap_pct = vecmin(overlap)
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_pct = $&overlap_pct"

* band holding the target nearest the middle of the window
let distance = abs(mid - target_mhz)
let nominal = 0
let code = 0
while code < 32
  if distance[code] < distance[nominal]
    let nominal = code
  end
  let code = code + 1
end
echo "nominal_band = $&nominal"

* gain, power and the recorded band at the middle of the window
let code = nominal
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
let tend = 3e-9 + 25*(1 + 0.045*code)/1.1e9
let point = 0
foreach setting 0.8 0.9 0.85
  alter vset dc = $setting
  tran 10p $&tend 0 10p
  meas tran tstart when v(clk)=$&half rise=4
  meas tran tstop when v(clk)=$&half rise=24
  meas tran iring avg i(vsense_ring) from=$&tstart to=$&tstop
  meas tran ibuffer avg i(vsense_buffer) from=$&tstart to=$&tstop
  let record[point] = 20/(tstop - tstart)/1e6
  let point = point + 1
  if point = 3
    let power[0] = iring*supply*1e3
    let power[1] = ibuffer*supply*1e3
  end
  destroy all
end
let kvco_mhz_per_v = (record[1] - record[0])/0.1
let f_nominal_mhz = record[2]
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "f_nominal_mhz = $&f_nominal_mhz"
let power_ring_mw = power[0]
let power_buffer_mw = power[1]
echo "power_ring_mw = $&power_ring_mw"
echo "power_buffer_mw = $&power_buffer_mw"

let code = record_band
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
alter vset dc = 0.85
let tend = 3e-9 + 25*(1 + 0.045*code)/1.1e9
tran 10p $&tend 0 10p
meas tran tstart when v(clk)=$&half rise=4
meas tran tstop when v(clk)=$&half rise=24
let f_record_band_mhz = 20/(tstop - tstart)/1e6
echo "f_record_band_mhz = $&f_record_band_mhz"
.endc
.end
