pfd: reset against the retimed feedback edges at 1.1, 0.966 and 0.55 GHz

.option method=trap
.param tvco=0.9091n count=22 tref=7.3n
vdd vdd 0 {vdd}
vss vss 0 0

* ring output through the clock buffer onto the clock root
vring ringsrc 0 pulse(0 {vdd} 0 {tvco/8} {tvco/8} {tvco*3/8} {tvco})
rring ringsrc ringout 1k
cw_ringout ringout vss 5f
xbuffer vdd vss ringout ck buffer
cw_ck ck vss 200f
cinputs ck vss 30f

* divider output: a flop on the same clock, one period high every count periods
vpattern pattern 0 pulse(0 {vdd} {2.5*tvco+250p} 50p 50p {tvco-50p} {count*tvco})
xlast ck pattern vss vss vdd vdd divraw sky130_fd_sc_hd__dfxtp_1
cw_divraw divraw vss 5f

xret vdd vss ck divraw div dnoff dacen sa sb dck hold retimer
cw_div div vss 3f
cw_dnoff dnoff vss 3f
cw_dacen dacen vss 8f
cw_sa sa vss 5f
cw_sb sb vss 5f

* reference at r3 as lock places it, through 200 ohm with 50 ps edges
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 50p 50p {10n-50p} {count*tvco})
rref refsrc ref 200
cw_ref ref vss 5f

* hold covers the first window, then releases 1.9 ns before the first reference edge
vhold hold 0 pwl(0 {vdd} {tref-1.95n} {vdd} {tref-1.9n} 0)

xpfd vdd vss ref div dnoff up upb dn dnb hold pfd
cup up vss 24f
cupb upb vss 24f
cdn dn vss 24f
cdnb dnb vss 24f

* loads of the windows: twenty dac switch gates on dacen, a flop clock on sa and sb, the
* logic's clock root on dck
cdac dacen vss 48f
csa sa vss 2f
csb sb vss 2f
cdck dck vss 3f

.control
set num_threads=1

* each comparison: the phase flops' reset must have ended before div and ref fall, the dnoff
* flop's reset must start after dnoff falls, and dnq must stay low until the next div
set labels = ( 1100 966 550 )
set periods = ( 0.9091n 1.03560n 1.8182n )
set counts = ( 22 19 11 )
set margin_all = 1
set offset_all = 1
set sets_all = 0
let w = 1
while w le 3
  set label = $labels[$&w]
  alterparam tvco = $periods[$&w]
  alterparam count = $counts[$&w]
  let tvco = $periods[$&w]
  let tcycle = tvco*$counts[$&w]
  let tref = 7*tvco + 0.3n + tcycle
  alterparam tref = $&tref
  reset
  let comparisons = 3
  let tstop = tref + comparisons*tcycle
  let tmax = tvco/50
  tran 2p $&tstop 0 $&tmax
  let half = v(vdd)[0]/2

  let margin = 1
  let offset = 1
  let sets = 0
  let c = 1
  while c le comparisons
    let tedge = tref + (c - 1)*tcycle
    let trise = -1
    let tfall = -1
    let tassert = -1
    let trelease = -1
    let toffrise = -1
    let toffassert = -1
    meas tran toffrise when v(dnoff)=$&half rise=1 td=$&tedge
    meas tran trise when v(div)=$&half rise=1 td=$&tedge
    meas tran tfall when v(div)=$&half fall=1 td=$&trise
    if (trise lt 0) or (tfall lt trise) or (toffrise lt 0) or (toffrise gt trise)
      echo "error: no feedback window $&c at $label MHz"
      quit 1
    end
    meas tran tassert when v(xpfd.rstb)=$&half fall=1 td=$&trise
    if tassert lt 0
      echo "error: no reset after feedback edge $&c at $label MHz"
      quit 1
    end
    meas tran trelease when v(xpfd.rstb)=$&half rise=1 td=$&tassert
    let treffall = -1
    meas tran treffall when v(ref)=$&half fall=1 td=$&tedge
    meas tran toffassert when v(xpfd.offrb)=$&half fall=1 td=$&toffrise
    let tofffall = -1
    meas tran tofffall when v(dnoff)=$&half fall=1 td=$&toffrise
    if (trelease lt 0) or (treffall lt 0) or (toffassert lt 0) or (tofffall lt 0)
      echo "error: reset edges not found in comparison $&c at $label MHz"
      quit 1
    end
    let margin = min(margin, min(tfall, treffall) - trelease)
    let offset = min(offset, toffassert - tofffall)

    * dnq halfway between the end of the window and the next reference edge
    let tnext = tref + c*tcycle
    let tprobe = (tfall + tnext)/2
    let dnq_probe = -1
    meas tran dnq_probe find v(xpfd.dnq) at=$&tprobe
    if dnq_probe lt -0.1
      echo "error: dnq not read in comparison $&c at $label MHz"
      quit 1
    end
    if dnq_probe gt half
      let sets = sets + 1
    end
    let c = c + 1
  end
  let margin_ps = 1e12*margin
  let offset_ps = 1e12*offset
  echo "reset_margin_{$label}_ps = $&margin_ps"
  echo "dnoff_reset_margin_{$label}_ps = $&offset_ps"
  echo "false_sets_{$label} = $&sets"
  let worst = min($margin_all, margin)
  set margin_all = $&worst
  let worst = min($offset_all, offset)
  set offset_all = $&worst
  let total = $sets_all + sets
  set sets_all = $&total
  let w = w + 1
end
let margin_ps = 1e12*$margin_all
let offset_ps = 1e12*$offset_all
let sets_all = $sets_all
echo "reset_margin_ps = $&margin_ps"
echo "dnoff_reset_margin_ps = $&offset_ps"
echo "false_sets = $&sets_all"
.endc
.end
