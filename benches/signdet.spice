signdet: decisions, offset, kickback and delay on the loop filter

.option method=trap
.include $ROOT/spice/filter.spice
.include $ROOT/spice/signdet.spice

vdd vdd 0 {vdd}
vss vss 0 0

.param level=0.85 amp=0.1

* filter preset to the input level through the hold switches, released at 2 ns
vholdin holdin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbhold holdin vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
vpre presrc 0 {level}
rpre presrc vpre 170
xf vdd vss hold vpre cp vctrl filter
xring vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge steps onto cp between sa and sb, up in the first comparison and down in the second
* the down step is 0.7 of the up step, since the first step is still bleeding into c2
vstep stepsrc 0 pwl(0 0 46n 0 46.1n {amp} 66n {amp} 66.1n {0.3*amp})
rstep stepsrc stepin 200
xcstep stepin cp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cw_cp cp vss 20f

* sample edges from kit buffers as from the retimer
vsa sasrc 0 pulse(0 {vdd} 40n 100p 100p 2n 20n)
vsb sbsrc 0 pulse(0 {vdd} 47n 100p 100p 2n 20n)
xbsa sasrc vss vss vdd vdd sa sky130_fd_sc_hd__buf_2
xbsb sbsrc vss vss vdd vdd sb sky130_fd_sc_hd__buf_2
cw_sa sa vss 5f
cw_sb sb vss 5f

* supply of the detector through an ammeter
vmeas vdd vddsd 0
xdut vddsd vss cp sa sb sign o5 o4 o3 o2 o1 o0 signdet

* offset trim code, two's complement
.param trim=0
.param word={trim < 0 ? trim + 64 : trim}
vo5 o5 0 {vdd*(floor(word/32) - 2*floor(word/64))}
vo4 o4 0 {vdd*(floor(word/16) - 2*floor(word/32))}
vo3 o3 0 {vdd*(floor(word/8) - 2*floor(word/16))}
vo2 o2 0 {vdd*(floor(word/4) - 2*floor(word/8))}
vo1 o1 0 {vdd*(floor(word/2) - 2*floor(word/4))}
vo0 o0 0 {vdd*(word - 2*floor(word/2))}
xload sign vss vss vdd vdd signl sky130_fd_sc_hd__buf_2
cw_sign sign vss 5f

.control
set num_threads=1
set wrong = 0
set delay_worst = 0
set kick_worst = 0
set net_worst = 0
set levels = ( 0.5 0.85 1.2 )

* steps of about 1 and 0.5 mV at each level, up then down
let il = 1
while il le 3
  set lv = $levels[$&il]
  alterparam level = $lv
  foreach a 0.11 0.055
    alterparam amp = $a
    reset
    tran 5p 75n
    meas tran va1 find v(cp) when v(xdut.tra)=0.9 fall=1
    meas tran vb1 find v(cp) when v(xdut.trb)=0.9 fall=1
    meas tran va2 find v(cp) when v(xdut.tra)=0.9 fall=2
    meas tran vb2 find v(cp) when v(xdut.trb)=0.9 fall=2
    meas tran s1 find v(sign) at=58n
    meas tran s2 find v(sign) at=74n
    meas tran tdec trig v(sb) val=0.9 rise=2 targ v(sign) val=0.9 cross=1 td=65n
    let d1 = 1e3*(vb1-va1)
    let d2 = 1e3*(vb2-va2)
    echo "step_mv = $&d1 at level $lv, decision $&s1"
    echo "step_mv = $&d2 at level $lv, decision $&s2"
    let bad = ((s1 gt 0.9) ne (d1 gt 0)) + ((s2 gt 0.9) ne (d2 gt 0)) + $wrong
    set wrong = $&bad
    let dl = max($delay_worst, tdec)
    set delay_worst = $&dl
  end

* kickback with no step, cp floating on the filter
  alterparam amp = 0
  reset
  tran 5p 75n
  meas tran cp0 find v(cp) at=39.9n
  meas tran cpmax max v(cp) from=39.9n to=55n
  meas tran cpmin min v(cp) from=39.9n to=55n
  meas tran cpend find v(cp) at=55n
  let kick = max($kick_worst, 1e3*max(cpmax-cp0, cp0-cpmin))
  set kick_worst = $&kick
  let net = max($net_worst, 1e3*abs(cpend-cp0))
  set net_worst = $&net
  if il eq 2
    meas tran idd avg i(vmeas) from=40n to=60n
    let idd_ua = 1e6*idd
    set current = $&idd_ua
  end
  let il = il + 1
end

* input offset and the trim's ends, by bisection on the first comparison at 0.85 V
* the trim's ends are searched over about 70 mV on their side of the untrimmed offset, wide
* enough for the trim's reach at every corner, and a search that ends on an edge fails
alterparam level = 0.85
foreach code 0 31 -32
  alterparam trim = $code
  if $code eq 0
    set lo = -3.5
    set hi = 3.5
    set steps = 11
  end
  if $code gt 0
    let edge = $centre - 5.5
    set lo = $&edge
    set hi = $centre
    set steps = 11
  end
  if $code lt 0
    let edge = $centre + 5.5
    set lo = $centre
    set hi = $&edge
    set steps = 11
  end
  set first_lo = $lo
  set first_hi = $hi
  set k = 1
  while $k le $steps
    let mid = ($lo + $hi)/2
    set m = $&mid
    alterparam amp = $m
    reset
    tran 5p 52n
    meas tran s1 find v(sign) at=51.9n
    if s1 gt 0.9
      set hi = $m
    else
      set lo = $m
    end
    let kn = $k + 1
    set k = $&kn
  end
  if $lo eq $first_lo
    echo "error: the offset search at trim $code ended on its lower edge"
    quit 1
  end
  if $hi eq $first_hi
    echo "error: the offset search at trim $code ended on its upper edge"
    quit 1
  end
  let mid = ($lo + $hi)/2
  set middle = $&mid
  alterparam amp = $middle
  reset
  tran 5p 52n
  meas tran va1 find v(cp) when v(xdut.tra)=0.9 fall=1
  meas tran vb1 find v(cp) when v(xdut.trb)=0.9 fall=1
  let found = 1e3*(vb1-va1)
  if $code eq 0
    set centre = $middle
    set offset_zero = $&found
  end
  if $code gt 0
    set offset_high = $&found
  end
  if $code lt 0
    set offset_low = $&found
  end
end
alterparam trim = 0
let trim_step_mv = (($offset_low) - ($offset_high))/63
let trim_reach_up_mv = ($offset_zero) - ($offset_high)
let trim_reach_down_mv = ($offset_low) - ($offset_zero)
echo "trim_step_mv = $&trim_step_mv"
echo "trim_reach_up_mv = $&trim_reach_up_mv"
echo "trim_reach_down_mv = $&trim_reach_down_mv"

let decision_delay_ns = 1e9*$delay_worst
echo "decisions_wrong = $wrong"
echo "offset_mv = $offset_zero"
echo "kickback_mv = $kick_worst"
echo "kickback_net_mv = $net_worst"
echo "decision_delay_ns = $&decision_delay_ns"
echo "current_ua = $current"
.endc
.end
