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
set names = ( same lag50 lag500 lag2000 lead50 lead500 lead2000 )
set delays = ( 0 50p 500p 2n -50p -500p -2n )
let skew_worst = 0
let i = 1
while i le 7
  set nm = $names[$&i]
  set dl = $delays[$&i]
  alterparam dly = $dl
  alterparam dnstart = 100n
  reset
  tran 2p 45n
  meas tran upw trig v(up) val=0.9 rise=1 td=22n targ v(up) val=0.9 fall=1 td=22n
  meas tran dnw trig v(dn) val=0.9 rise=1 td=22n targ v(dn) val=0.9 fall=1 td=22n
  meas tran s1 trig v(up) val=0.9 rise=1 td=22n targ v(upb) val=0.9 fall=1 td=22n
  meas tran s2 trig v(up) val=0.9 fall=1 td=22n targ v(upb) val=0.9 rise=1 td=22n
  meas tran s3 trig v(dn) val=0.9 rise=1 td=22n targ v(dnb) val=0.9 fall=1 td=22n
  meas tran s4 trig v(dn) val=0.9 fall=1 td=22n targ v(dnb) val=0.9 rise=1 td=22n
  meas tran q2r trig v(xdut.dnq) val=0.9 rise=1 td=22n targ v(xdut.rstb) val=0.9 fall=1 td=22n
  meas tran r2q trig v(xdut.rstb) val=0.9 fall=1 td=22n targ v(xdut.upq) val=0.9 fall=1 td=22n
  meas tran c2q trig v(ref) val=0.9 rise=1 td=22n targ v(xdut.upq) val=0.9 rise=1 td=22n
  meas tran qw trig v(xdut.upq) val=0.9 rise=1 td=22n targ v(xdut.upq) val=0.9 fall=1 td=22n
  meas tran nw trig v(xdut.upn) val=0.9 fall=1 td=22n targ v(xdut.upn) val=0.9 rise=1 td=22n
  meas tran tw trig v(xdut.upt) val=0.9 fall=1 td=22n targ v(xdut.upt) val=0.9 rise=1 td=22n
  let upw_ps = upw*1e12
  let dnw_ps = dnw*1e12
  echo "up_width_{$nm}_ps = $&upw_ps"
  echo "dn_width_{$nm}_ps = $&dnw_ps"
  let sk = 1e12*max(max(abs(s1), abs(s2)), max(abs(s3), abs(s4)))
  echo "skew_{$nm}_ps = $&sk"
  let i = i + 1
end
.endc
.end
