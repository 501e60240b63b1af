retimer window edges after their clock edges at 1.1 and 0.55 GHz, with the loop's loads

.option method=trap
.param tvco=0.9091n
vdd vdd 0 {vdd}
vss vss 0 0
vddr vddr 0 {vdd}

* ring output through the clock buffer onto the clock root
vring ringsrc 0 pulse(0 {vdd} 0 {tvco/8} {tvco/8} {tvco*3/8} {tvco})
rring ringsrc ringout 1k
cw_ringout ringout vss 5f
xbuffer vdd vss ringout ck buffer
cw_ck ck vss 200f
cinputs ck vss 30f

* divider output: a flop on the same clock, one period high every 12 periods
vpattern pattern 0 pulse(0 {vdd} {2.5*tvco+250p} 50p 50p {tvco-50p} {12*tvco})
xlast ck pattern vss vss vdd vdd divraw sky130_fd_sc_hd__dfxtp_1
cw_divraw divraw vss 5f

xret vddr vss ck divraw div dnoff dacen sa sb dck hold retimer

* hold rises after the fourth window; dacen must stay low for the two windows that follow
vhold hold 0 pwl(0 0 {47*tvco} 0 {47*tvco+50p} {vdd})

* dac switch logic: two nand2 inputs a segment, half of the segments on
xdac1 dacen vdd vss vss vdd vdd dac1 sky130_fd_sc_hd__nand2_1
xdac2 dacen vdd vss vss vdd vdd dac2 sky130_fd_sc_hd__nand2_1
xdac3 dacen vdd vss vss vdd vdd dac3 sky130_fd_sc_hd__nand2_1
xdac4 dacen vdd vss vss vdd vdd dac4 sky130_fd_sc_hd__nand2_1
xdac5 dacen vdd vss vss vdd vdd dac5 sky130_fd_sc_hd__nand2_1
xdac6 dacen vdd vss vss vdd vdd dac6 sky130_fd_sc_hd__nand2_1
xdac7 dacen vdd vss vss vdd vdd dac7 sky130_fd_sc_hd__nand2_1
xdac8 dacen vdd vss vss vdd vdd dac8 sky130_fd_sc_hd__nand2_1
xdac9 dacen vdd vss vss vdd vdd dac9 sky130_fd_sc_hd__nand2_1
xdac10 dacen vdd vss vss vdd vdd dac10 sky130_fd_sc_hd__nand2_1
xdac11 dacen vss vss vss vdd vdd dac11 sky130_fd_sc_hd__nand2_1
xdac12 dacen vss vss vss vdd vdd dac12 sky130_fd_sc_hd__nand2_1
xdac13 dacen vss vss vss vdd vdd dac13 sky130_fd_sc_hd__nand2_1
xdac14 dacen vss vss vss vdd vdd dac14 sky130_fd_sc_hd__nand2_1
xdac15 dacen vss vss vss vdd vdd dac15 sky130_fd_sc_hd__nand2_1
xdac16 dacen vss vss vss vdd vdd dac16 sky130_fd_sc_hd__nand2_1
xdac17 dacen vss vss vss vdd vdd dac17 sky130_fd_sc_hd__nand2_1
xdac18 dacen vss vss vss vdd vdd dac18 sky130_fd_sc_hd__nand2_1
xdac19 dacen vss vss vss vdd vdd dac19 sky130_fd_sc_hd__nand2_1
xdac20 dacen vss vss vss vdd vdd dac20 sky130_fd_sc_hd__nand2_1
cw_dacen dacen vss 8f

* pfd and sign detector, reference held low
xpfd vdd vss vss div dnoff up upb dn dnb vss pfd
cup up vss 20f
cupb upb vss 20f
cdn dn vss 20f
cdnb dnb vss 20f
cw_div div vss 3f
cw_dnoff dnoff vss 3f
vcp cp 0 0.85
xsigndet vdd vss cp sa sb sign vss vss vss vss vss vss signdet
cw_sa sa vss 5f
cw_sb sb vss 5f

* logic clock root
xdckroot dck vss vss vdd vdd dckroot sky130_fd_sc_hd__clkbuf_2
cw_dck dck vss 5f
cw_dckroot dckroot vss 20f

.control
set num_threads=1

* edges of the third window; each must follow the clock edge that many periods after sa's
set labels = ( 1100 550 )
set periods = ( 0.9091n 1.8182n )
set edges = ( sa_rise dacen_rise dacen_fall dnoff_rise dnoff_fall div_rise sb_rise dck_rise )
set signals = ( sa dacen dacen dnoff dnoff div sb dck )
set senses = ( rise rise fall rise fall rise rise rise )
set launches = ( 0 1 5 4 5 5 7 7 )
let spread_all = 0
let hold_peak = 0
let f = 1
while f le 2
  set label = $labels[$&f]
  alterparam tvco = $periods[$&f]
  reset
  let tvco = $periods[$&f]
  let tstop = 72*tvco
  let tmax = tvco/50
  tran 2p $&tstop 0 $&tmax

  let start = 24*tvco
  let delays = vector(8)
  let e = 1
  while e le 8
    set edge = $edges[$&e]
    set sig = $signals[$&e]
    set sense = $senses[$&e]
    let tedge = -1
    meas tran tedge when v($sig)=0.9 $sense=1 from=$&start
    if tedge lt 0
      echo "error: no $edge edge at $label MHz"
      quit 1
    end
    let tfrom = tedge - tvco
    let tclock = -1
    meas tran tclock when v(ck)=0.9 rise=1 from=$&tfrom
    if tclock lt 0
      echo "error: no clock edge before $edge at $label MHz"
      quit 1
    end
    if e eq 1
      let tfirst = tclock
      let start = tedge
    end
    let launch = (tclock - tfirst)/tvco
    if abs(launch - $launches[$&e]) gt 0.1
      echo "error: $edge at $label MHz follows clock edge $&launch, not $launches[$&e]"
      quit 1
    end
    let delays[e-1] = 1e12*(tedge - tclock)
    let delay = delays[e-1]
    echo "{$edge}_{$label}_ps = $&delay"
    let e = e + 1
  end
  let spread = vecmax(delays) - vecmin(delays)
  echo "window_spread_{$label}_ps = $&spread"
  let spread_all = max(spread_all, spread)

  * retimer supply over two whole windows
  let t1 = 12*tvco
  let t2 = 36*tvco
  let iavg = 0
  meas tran iavg avg i(vddr) from=$&t1 to=$&t2
  if iavg ge 0
    echo "error: retimer supply current not measured at $label MHz"
    quit 1
  end
  let power = -1e6*iavg*v(vddr)[0]
  echo "power_{$label}_uw = $&power"

  let t1 = 48*tvco
  let peak = 2
  meas tran peak max v(dacen) from=$&t1 to=$&tstop
  if peak gt 1.9
    echo "error: dacen not measured under hold at $label MHz"
    quit 1
  end
  let peak_mv = 1e3*peak
  echo "hold_dacen_peak_{$label}_mv = $&peak_mv"
  let hold_peak = max(hold_peak, peak_mv)
  let f = f + 1
end
echo "window_spread_ps = $&spread_all"
echo "hold_dacen_peak_mv = $&hold_peak"
.endc
.end
