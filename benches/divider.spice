divider and retimer at 1.1 and 0.55 GHz, modulus from the loop's stimulus

.option method=trap
vdd vdd 0 {vdd}
vss vss 0 0

* ring-like clock: 1.1 GHz, then 0.55 GHz; switched while both sources are low
.param tswitch=283.37n
vfast fast 0 pulse(0 {vdd} 0 50p 50p 404.5p 909.1p)
vslow slow 0 pulse(0 {vdd} 0 50p 50p 859.1p 1818.2p)
vsel sel 0 pwl(0 0 {tswitch} 0 {tswitch+50p} {vdd})
xmux fast slow sel vss vss vdd vdd ckm sky130_fd_sc_hd__mux2_1
xck1 ckm vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_8
cw_ck ck vss 20f

* divider and retimer, held from the start until a time unrelated to the clock
.param thold=20.37n
vhold holdsrc 0 pwl(0 {vdd} {thold-50p} {vdd} {thold} 0)
xhold holdsrc vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
cw_hold hold vss 10f
xdiv vdd vss ck p4 p3 p2 p1 p0 divraw hold divider
xret vdd vss ck divraw div dnoff dacen sa sb dck hold retimer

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
let tswitch = 283.37n
let tstop = 590n
tran 20p $&tstop 0 18p
let tfast = 909.1p
let tslow = 1818.2p

* edge indicators between time points; an edge is placed at the later point
let npts = length(time)
let t1 = time[1,npts-1]
let hdiv = v(divraw) gt 0.9
let hdck = v(dck) gt 0.9
let hck = v(ck) gt 0.9
let hck3 = v(xdiv.ck3) gt 0.9
let hpck = v(xdiv.pck) gt 0.9
let divrise = hdiv[1,npts-1] gt hdiv[0,npts-2]
let divfall = hdiv[1,npts-1] lt hdiv[0,npts-2]
let dckrise = hdck[1,npts-1] gt hdck[0,npts-2]
let ckrise = hck[1,npts-1] gt hck[0,npts-2]
let ck3rise = hck3[1,npts-1] gt hck3[0,npts-2]
let pckrise = hpck[1,npts-1] gt hpck[0,npts-2]
let pv = (v(p4) gt 0.9)*16 + (v(p3) gt 0.9)*8 + (v(p2) gt 0.9)*4 + (v(p1) gt 0.9)*2 + (v(p0) gt 0.9)
let pmove = pv[1,npts-1] ne pv[0,npts-2]

* divider edges
let rise = vector(100)
let nrise = 0
let tfrom = 0
let more = 1
while more gt 0
  let tnext = vecmin(t1 + 1 - divrise*(t1 gt tfrom))
  if tnext lt tstop
    let rise[nrise] = tnext
    let nrise = nrise + 1
    let tfrom = tnext + 1p
  else
    let more = 0
  end
end

* first edge after hold falls, against the modulus held
let thold = 0
meas tran thold when v(hold)=0.9 fall=1
if thold le 0
  echo "error: hold did not fall"
  quit 1
end
let tfirst = vecmin(t1 + 1 - divrise*(t1 gt thold))
let start_modulus = vecmax(pv*(time le tfirst)*(time gt tfirst - 100p))
let start_periods = (tfirst - thold)/tfast
let inside = ckrise*(t1 gt thold)*(t1 lt tfirst)
let start_edges = mean(inside)*length(inside)
if tfirst gt tswitch
  echo "error: no divider edge at 1.1 GHz after hold"
  quit 1
end
let start_error_periods = start_periods - start_modulus
let held_low = vecmin(v(divraw)*(time lt thold)*(time gt 5n) + 2*(time ge thold) + 2*(time le 5n))

* each division against the modulus given at the dck after the edge before it
let errors = 0
let checked = 0
let widthmin = 100
let widthmax = 0
let pearly = 1
let plate = 0
let pmargin = 1
let ck3delay = 0
let pckdelay = 0
let outdelay = 0
let crossings = 0
let previous = 0
let k = 2
while k lt nrise - 1
  let ta = rise[k-1]
  let tb = rise[k]
  let tc = rise[k+1]
  let period = 0
  if tc lt tswitch
    let period = tfast
  end
  if tb gt tswitch + 2*tslow
    let period = tslow
  end
  if period gt 0
    let tdck = vecmin(t1 + 1 - dckrise*(t1 gt ta))
    let tread = tdck + 1.2n
    let asked = vecmax(pv*(time le tread)*(time gt tread - 100p))
    let count = floor((tc - tb)/period + 0.5)
    if count ne asked
      let errors = errors + 1
      echo "division at $&tb counted $&count, asked $&asked"
    end
    let checked = checked + 1
    echo "division $&checked: asked $&asked, counted $&count, period $&period"
    if checked gt 1
      if previous lt 16
        if asked gt 15
          let crossings = crossings + 1
        end
      end
      if previous gt 15
        if asked lt 16
          let crossings = crossings + 1
        end
      end
    end
    let previous = asked
    let tfall = vecmin(t1 + 1 - divfall*(t1 gt tb))
    let width = (tfall - tb)/period
    if width lt widthmin
      let widthmin = width
    end
    if width gt widthmax
      let widthmax = width
    end
    if period eq tfast
      let tchange = vecmax(t1*pmove*(t1 gt tdck)*(t1 lt tread))
      if tchange gt 0
        if tchange - ta lt pearly
          let pearly = tchange - ta
        end
        if tchange - ta gt plate
          let plate = tchange - ta
        end
        if tb - tchange lt pmargin
          let pmargin = tb - tchange
        end
      end
      let tck3 = vecmin(t1 + 1 - ck3rise*(t1 gt tb))
      let tck = vecmax(t1*ckrise*(t1 lt tck3))
      if tck3 - tck gt ck3delay
        let ck3delay = tck3 - tck
      end
      let tlaunch = vecmax(t1*ckrise*(t1 lt tb))
      if tb - tlaunch gt outdelay
        let outdelay = tb - tlaunch
      end
      let tpck = vecmin(t1 + 1 - pckrise*(t1 gt tb))
      if tpck - tb gt pckdelay
        let pckdelay = tpck - tb
      end
    end
  end
  let k = k + 1
end

if checked lt 20
  echo "error: only $&checked divisions were checked"
  quit 1
end
let window_early = (4*tfast + ck3delay)/1n
let window_late = (10*tfast + pckdelay)/1n
let change_early = pearly/1n
let change_late = plate/1n
let margin = pmargin/1n
let out_delay = outdelay/1p
echo "count_errors = $&errors"
echo "start_modulus = $&start_modulus"
echo "start_periods = $&start_periods"
echo "start_edges = $&start_edges"
echo "start_error_periods = $&start_error_periods"
echo "held_out_min_v = $&held_low"
echo "divisions_checked = $&checked"
echo "crossings_15_16 = $&crossings"
echo "out_high_min_periods = $&widthmin"
echo "out_high_max_periods = $&widthmax"
echo "out_delay_max_ps = $&out_delay"
echo "p_window_early_ns = $&window_early"
echo "p_window_late_ns = $&window_late"
echo "p_change_min_ns = $&change_early"
echo "p_change_max_ns = $&change_late"
echo "p_margin_ns = $&margin"
.endc
.end
