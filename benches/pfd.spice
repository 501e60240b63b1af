pfd: pulse widths, reset delay and output skew

.option method=trap
.include $ROOT/spice/pfd.spice

vdd vdd 0 {vdd}
vss vss 0 0

.param dly=0 dnstart=100n

* ref, div and dnoff with kit edges
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p 5n 20n)
vdiv divsrc 0 pulse(0 {vdd} {5n+dly} 100p 100p 5n 20n)
vdnoff dnoffsrc 0 pulse(0 {vdd} {dnstart} 100p 100p 1n 20n)
xbref refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xbdiv divsrc vss vss vdd vdd div sky130_fd_sc_hd__buf_2
xbdnoff dnoffsrc vss vss vdd vdd dnoff sky130_fd_sc_hd__buf_2
cw_ref ref vss 5f
cw_div div vss 5f
cw_dnoff dnoff vss 5f

xdut vdd vss ref div dnoff up upb dn dnb pfd

* pump switch gates and wire
cup up vss 20f
cupb upb vss 20f
cdn dn vss 20f
cdnb dnb vss 20f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f

.control
set num_threads=1

* div lagging (positive) and leading ref, dnoff off; the second cycle is measured
set names = ( same lag50 lag500 lag2000 lead50 lead500 lead2000 )
set delays = ( 0 50p 500p 2n -50p -500p -2n )
set skew_up = 0
set skew_dn = 0
set min_pulse = 1
let i = 1
while i le 7
  set nm = $names[$&i]
  alterparam dly = $delays[$&i]
  alterparam dnstart = 100n
  reset
  tran 2p 45n
  meas tran upw trig v(up) val=0.9 rise=1 td=22n targ v(up) val=0.9 fall=1 td=22n
  meas tran dnw trig v(dn) val=0.9 rise=1 td=22n targ v(dn) val=0.9 fall=1 td=22n
  meas tran sur trig v(up) val=0.9 rise=1 td=22n targ v(upb) val=0.9 fall=1 td=22n
  meas tran suf trig v(up) val=0.9 fall=1 td=22n targ v(upb) val=0.9 rise=1 td=22n
  meas tran sdr trig v(dn) val=0.9 rise=1 td=22n targ v(dnb) val=0.9 fall=1 td=22n
  meas tran sdf trig v(dn) val=0.9 fall=1 td=22n targ v(dnb) val=0.9 rise=1 td=22n
  let up_width_ps = 1e12*upw
  let dn_width_ps = 1e12*dnw
  echo "up_width_{$nm}_ps = $&up_width_ps"
  echo "dn_width_{$nm}_ps = $&dn_width_ps"
  let skew = max($skew_up, max(abs(sur), abs(suf)))
  set skew_up = $&skew
  let skew = max($skew_dn, max(abs(sdr), abs(sdf)))
  set skew_dn = $&skew
  let pulse = min($min_pulse, min(upw, dnw))
  set min_pulse = $&pulse
  if i eq 1
    meas tran qset trig v(xdut.upq) val=0.9 rise=1 td=22n targ v(xdut.rstb) val=0.9 fall=1 td=22n
    meas tran qclear trig v(xdut.rstb) val=0.9 fall=1 td=22n targ v(xdut.upq) val=0.9 fall=1 td=22n
    let loop_ps = 1e12*(qset + qclear)
    set reset_loop_ps = $&loop_ps
  end
  let i = i + 1
end

* dnoff one period before div with ref two periods earlier, as in lock
alterparam dly = 2n
alterparam dnstart = 6n
reset
tran 2p 45n
meas tran upw trig v(up) val=0.9 rise=1 td=22n targ v(up) val=0.9 fall=1 td=22n
meas tran dnw trig v(dn) val=0.9 rise=1 td=22n targ v(dn) val=0.9 fall=1 td=22n
let up_width_ps = 1e12*upw
let dn_width_ps = 1e12*dnw
let offset_ps = 1e12*(upw - dnw) - 1000
echo "up_width_lock_ps = $&up_width_ps"
echo "dn_width_lock_ps = $&dn_width_ps"
echo "lock_offset_ps = $&offset_ps"

* dnoff one period ahead of coincident ref and div
alterparam dly = 0
alterparam dnstart = 24n
reset
tran 2p 45n
meas tran dnw trig v(dn) val=0.9 rise=1 td=22n targ v(dn) val=0.9 fall=1 td=22n
meas tran sdr trig v(dn) val=0.9 rise=1 td=22n targ v(dnb) val=0.9 fall=1 td=22n
meas tran sdf trig v(dn) val=0.9 fall=1 td=22n targ v(dnb) val=0.9 rise=1 td=22n
let dn_width_ps = 1e12*dnw
echo "dn_width_dnoff_ps = $&dn_width_ps"
let skew = max($skew_dn, max(abs(sdr), abs(sdf)))
set skew_dn = $&skew

let min_pulse_ps = 1e12*$min_pulse
let skew_up_ps = 1e12*$skew_up
let skew_dn_ps = 1e12*$skew_dn
echo "min_pulse_ps = $&min_pulse_ps"
echo "reset_loop_ps = $reset_loop_ps"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"

* supply current over the last period of the dnoff case
meas tran idd_avg avg i(vdd) from=25n to=45n
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
