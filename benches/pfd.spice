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

xdut vdd vss ref div dnoff up upb dn dnb vss pfd

* pump switch gates and wire
cup up vss 20f
cupb upb vss 20f
cdn dn vss 20f
cdnb dnb vss 20f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f

* hold case: a second pfd drives the pump into cp, quiet until hc is set, on its own supply
* ref edges every 20 ns; dnoff one period and div two periods after three of them, as in lock
* at 1 GHz. hold falls 350 ps after the 65 ns reference edge, the logic flop's clock-to-q; the
* divider starts then, so dnoff and div next come with the comparisons at 85 and 105 ns.
.param hc=0
vddg vddg 0 {vdd}
vgref grefsrc 0 pulse(0 {hc*vdd} 5n 100p 100p 5n 20n)
vgdnoff gdnoffsrc 0 pwl(0 0 6n 0 6.1n {hc*vdd} 7n {hc*vdd} 7.1n 0 26n 0 26.1n {hc*vdd} 27n {hc*vdd} 27.1n 0 46n 0 46.1n {hc*vdd} 47n {hc*vdd} 47.1n 0 86n 0 86.1n {hc*vdd} 87n {hc*vdd} 87.1n 0 106n 0 106.1n {hc*vdd} 107n {hc*vdd} 107.1n 0)
vgdiv gdivsrc 0 pwl(0 0 7n 0 7.1n {hc*vdd} 12n {hc*vdd} 12.1n 0 27n 0 27.1n {hc*vdd} 32n {hc*vdd} 32.1n 0 47n 0 47.1n {hc*vdd} 52n {hc*vdd} 52.1n 0 87n 0 87.1n {hc*vdd} 92n {hc*vdd} 92.1n 0 107n 0 107.1n {hc*vdd} 112n {hc*vdd} 112.1n 0)
vghold gholdsrc 0 pwl(0 {hc*vdd} 65.3n {hc*vdd} 65.4n 0)
xbgref grefsrc vss vss vddg vddg gref sky130_fd_sc_hd__buf_2
xbgdnoff gdnoffsrc vss vss vddg vddg gdnoff sky130_fd_sc_hd__buf_2
xbgdiv gdivsrc vss vss vddg vddg gdiv sky130_fd_sc_hd__buf_2
xbghold gholdsrc vss vss vddg vddg hold sky130_fd_sc_hd__buf_2
cw_gref gref vss 5f
cw_gdnoff gdnoff vss 5f
cw_gdiv gdiv vss 5f
cw_hold hold vss 5f
xgate vddg vss gref gdiv gdnoff gup gupb gdn gdnb hold pfd
cw_gup gup vss 4f
cw_gupb gupb vss 4f
cw_gdn gdn vss 4f
cw_gdnb gdnb vss 4f

* pump at code 8 on a 10 uA sink, as in the pump block bench
xrr vddg nr vss sky130_fd_pr__res_high_po_0p35 l=95
xnd nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm irefm nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmd irefd nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
viref iref irefm dc 0
xpump vddg vss gup gupb gdn gdnb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vddg vss vss vss iref irefd pumpout pump_dac
vsense pumpout cp dc 0
ccp cp vss 20p
rcp cp cpset 1g
vcpset cpset 0 0.85
.include $ROOT/spice/pump_dac.spice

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

* hold high through four reference edges and three dnoff and div edges, then two comparisons
alterparam hc = 1
alterparam dnstart = 100n
reset
tran 2p 125n 0 50p
let q = integ(vsense#branch)
let qhold = 0
let qfirst = 0
let qsecond = 0
meas tran qhold find q at=84.5n
meas tran qfirst find q at=104.5n
meas tran qsecond find q at=124.5n
let hold_charge_fc = 1e15*qhold
let first_charge_fc = 1e15*(qfirst - qhold)
let second_charge_fc = 1e15*(qsecond - qfirst)
let upw1 = 0
let dnw1 = 0
let upw2 = 0
let dnw2 = 0
let nup = 0
let ndn = 0
let noff = 0
meas tran upw1 trig v(gup) val=0.9 rise=1 td=84n targ v(gup) val=0.9 fall=1 td=84n
meas tran dnw1 trig v(gdn) val=0.9 rise=1 td=84n targ v(gdn) val=0.9 fall=1 td=84n
meas tran upw2 trig v(gup) val=0.9 rise=1 td=104n targ v(gup) val=0.9 fall=1 td=104n
meas tran dnw2 trig v(gdn) val=0.9 rise=1 td=104n targ v(gdn) val=0.9 fall=1 td=104n
meas tran nup max v(gup) from=0 to=65.3n
meas tran ndn max v(gdn) from=0 to=65.3n
meas tran noff max v(xgate.offq) from=0 to=65.3n
let missing = (upw1 le 0) + (dnw1 le 0) + (upw2 le 0) + (dnw2 le 0)
if missing gt 0
  echo "error: a comparison after hold gave no up or dn pulse"
  quit 1
end
let hold_up_peak_v = nup
let hold_dn_peak_v = ndn
let hold_dnoff_peak_v = noff
let first_up_width_ps = 1e12*upw1
let first_dn_width_ps = 1e12*dnw1
let first_vs_second_ps = 1e12*((upw1 - dnw1) - (upw2 - dnw2))
echo "hold_charge_fc = $&hold_charge_fc"
echo "hold_up_peak_v = $&hold_up_peak_v"
echo "hold_dn_peak_v = $&hold_dn_peak_v"
echo "hold_dnoff_peak_v = $&hold_dnoff_peak_v"
echo "first_up_width_ps = $&first_up_width_ps"
echo "first_dn_width_ps = $&first_dn_width_ps"
echo "first_vs_second_ps = $&first_vs_second_ps"
echo "first_charge_fc = $&first_charge_fc"
echo "second_charge_fc = $&second_charge_fc"
.endc
.end
