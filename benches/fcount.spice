fcount at 965.625 MHz and 1.1 GHz: count per 20 ns and gray check

.option method=trap
.param tswitch=50.57n
vdd vdd 0 {vdd}
vss vss 0 0
vddc vddc 0 {vdd}

* ring-like clock: 965.625 MHz, then 1.1 GHz; switched while both sources are low
vslow slow 0 pulse(0 {vdd} 0 50p 50p 467.8p 1.0356n)
vfast fast 0 pulse(0 {vdd} 0 50p 50p 404.5p 909.1p)
vsel sel 0 pwl(0 0 {tswitch} 0 {tswitch+50p} {vdd})
xmux slow fast sel vss vss vdd vdd ckm sky130_fd_sc_hd__mux2_1
xck1 ckm vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_8
cw_ck ck vss 20f

* en from the logic through buf_2: high from 3 ns, low from 92 ns; the count may take one more step while en passes its two flops
ven ensrc 0 pwl(0 0 3n 0 3.1n {vdd} 92n {vdd} 92.1n 0)
xen ensrc vss vss vdd vdd en sky130_fd_sc_hd__buf_2

xdut vddc vss ck en g4 g3 g2 g1 g0 fcount

* loads: the logic's input buffers
xl4 g4 vss vss vdd vdd l4 sky130_fd_sc_hd__buf_2
xl3 g3 vss vss vdd vdd l3 sky130_fd_sc_hd__buf_2
xl2 g2 vss vss vdd vdd l2 sky130_fd_sc_hd__buf_2
xl1 g1 vss vss vdd vdd l1 sky130_fd_sc_hd__buf_2
xl0 g0 vss vss vdd vdd l0 sky130_fd_sc_hd__buf_2
cw_l4 g4 vss 5f
cw_l3 g3 vss 5f
cw_l2 g2 vss 5f
cw_l1 g1 vss 5f
cw_l0 g0 vss 5f

.control
set num_threads=1
tran 10p 120n 0 18p

* gray to binary at every time point; every change must be one step up
* the counter starts from its power-up state, so changes are judged from 7 ns after en rises
let s4 = v(g4) gt 0.9
let s3 = v(g3) gt 0.9
let s2 = v(g2) gt 0.9
let s1 = v(g1) gt 0.9
let s0 = v(g0) gt 0.9
let b4 = s4
let b3 = b4 + s3 - 2*b4*s3
let b2 = b3 + s2 - 2*b3*s2
let b1 = b2 + s1 - 2*b2*s1
let b0 = b1 + s0 - 2*b1*s0
let value = 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
let npts = length(time)
let t1 = time[1,npts-1]
let step = value[1,npts-1] - value[0,npts-2]
let moved = (step ne 0)*(t1 gt 10n)
let bad = moved*(step ne 1)*(step ne -31)
let errors = mean(bad)*(npts-1)
let steps = mean(moved)*(npts-1)
let heldsteps = mean(moved*(t1 gt 96n))*(npts-1)

* counts between samples 20 ns apart, as the reference edges take them
let va = vecmax(value*(time le 25n)*(time gt 24.9n))
let vb = vecmax(value*(time le 45n)*(time gt 44.9n))
let vc = vecmax(value*(time le 68n)*(time gt 67.9n))
let vd = vecmax(value*(time le 88n)*(time gt 87.9n))
let count965 = vb - va
if count965 lt 0
  let count965 = count965 + 32
end
let count1100 = vd - vc
if count1100 lt 0
  let count1100 = count1100 + 32
end
if steps lt 40
  echo "error: the counter made only $&steps steps"
  quit 1
end
* supply of fcount alone, counting at 965.625 MHz and idle with en low
let icount = 1
let iidle = 1
meas tran icount avg i(vddc) from=25n to=45n
meas tran iidle avg i(vddc) from=100n to=120n
let gckmax = -1
meas tran gckmax max v(xdut.gck) from=100n to=120n
if gckmax lt 0
  echo "error: gated clock not measured with en low"
  quit 1
end
let gated_clock_idle_max_mv = 1e3*gckmax
if icount gt 0.5
  echo "error: fcount supply current not measured while counting"
  quit 1
end
if iidle gt 0.5
  echo "error: fcount supply current not measured with en low"
  quit 1
end
let count_current_ua = -1e6*icount
let idle_current_ua = -1e6*iidle
echo "gray_errors = $&errors"
echo "steps_after_en_low = $&heldsteps"
echo "count_965_per_20ns = $&count965"
echo "count_1100_per_20ns = $&count1100"
echo "count_current_ua = $&count_current_ua"
echo "idle_current_ua = $&idle_current_ua"
echo "gated_clock_idle_max_mv = $&gated_clock_idle_max_mv"
.endc
.end
