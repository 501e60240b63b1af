pump block bench
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* 10 uA sink on iref from a kit resistor and nmos mirror
xrr vdd nr vss sky130_fd_pr__res_high_po_0p35 l=95
xnd nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm irefm nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drive through kit cells
vpu pu 0 dc 0 pulse(0 0 0 50p 50p 1u 2u)
vpub pub 0 dc 0 pulse(0 0 0 50p 50p 1u 2u)
vpd pd 0 dc 0 pulse(0 0 0 50p 50p 1u 2u)
vpdb pdb 0 dc 0 pulse(0 0 0 50p 50p 1u 2u)
xbu pu vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xbub pub vss vss vdd vdd upb sky130_fd_sc_hd__buf_2
xbd pd vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xbdb pdb vss vss vdd vdd dnb sky130_fd_sc_hd__buf_2

* pump code through kit buffers
vc3 c3 0 dc {vdd}
vc2 c2 0 dc 0
vc1 c1 0 dc 0
vc0 c0 0 dc 0
xb3 c3 vss vss vdd vdd icp3 sky130_fd_sc_hd__buf_2
xb2 c2 vss vss vdd vdd icp2 sky130_fd_sc_hd__buf_2
xb1 c1 vss vss vdd vdd icp1 sky130_fd_sc_hd__buf_2
xb0 c0 vss vss vdd vdd icp0 sky130_fd_sc_hd__buf_2

viref iref irefm dc 0
* dac idle, its enable low on its own 10 uA sink
xrd vdd nrd vss sky130_fd_pr__res_high_po_0p35 l=95
xdd nrd nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd irefd nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut vdd vss up upb dn dnb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ icp3 icp2 icp1 icp0 iref irefd out pump_dac

* output held through 100 ohm
vhold hold 0 dc 0.85
rhold hold out 100
cw_out out vss 5f

.control
set num_threads=1
let vh = @vdd[dc]

* static currents at code 8, up or dn held on
foreach vo 045 085 125
  let vout = $vo/100
  alter vhold dc = vout
  alter @vpu[pulse] = [ $&vh $&vh 0 50p 50p 1u 2u ]
  alter @vpub[pulse] = [ 0 0 0 50p 50p 1u 2u ]
  alter @vpd[pulse] = [ 0 0 0 50p 50p 1u 2u ]
  alter @vpdb[pulse] = [ $&vh $&vh 0 50p 50p 1u 2u ]
  tran 10p 20n
  let ib = vhold#branch
  let iu = ib[length(ib)-1]*1e6
  set iu_$vo = $&iu
  let ir = viref#branch
  let ir1 = ir[length(ir)-1]
  set iref = $&ir1
  alter @vpu[pulse] = [ 0 0 0 50p 50p 1u 2u ]
  alter @vpub[pulse] = [ $&vh $&vh 0 50p 50p 1u 2u ]
  alter @vpd[pulse] = [ $&vh $&vh 0 50p 50p 1u 2u ]
  alter @vpdb[pulse] = [ 0 0 0 50p 50p 1u 2u ]
  tran 10p 20n
  let ib = vhold#branch
  let id = -ib[length(ib)-1]*1e6
  set id_$vo = $&id
end
let iref_ua = $iref*1e6
echo "iref_ua = $&iref_ua"
echo "i_up_045_ua = $iu_045"
echo "i_up_085_ua = $iu_085"
echo "i_up_125_ua = $iu_125"
echo "i_dn_045_ua = $id_045"
echo "i_dn_085_ua = $id_085"
echo "i_dn_125_ua = $id_125"
let mm = 200*( $iu_085 - $id_085 )/( $iu_085 + $id_085 )
echo "updn_mismatch_pct = $&mm"
let m1 = abs(200*( $iu_045 - $id_045 )/( $iu_045 + $id_045 ))
let m3 = abs(200*( $iu_125 - $id_125 )/( $iu_125 + $id_125 ))
let mmax = max(abs(mm), max(m1, m3))
echo "updn_mismatch_max_pct = $&mmax"
let fu = 100*max(abs( $iu_045 - $iu_085 ), abs( $iu_125 - $iu_085 ))/ $iu_085
let fd = 100*max(abs( $id_045 - $id_085 ), abs( $id_125 - $id_085 ))/ $id_085
let flat = max(fu, fd)
echo "i_flat_pct = $&flat"

* codes 0 and 15 at 0.85 V
alter vhold dc = 0.85
foreach c 0 15
  if $c = 0
    alter vc3 dc = 0
  else
    alter vc3 dc = $&vh
    alter vc2 dc = $&vh
    alter vc1 dc = $&vh
    alter vc0 dc = $&vh
  end
  alter @vpu[pulse] = [ $&vh $&vh 0 50p 50p 1u 2u ]
  alter @vpub[pulse] = [ 0 0 0 50p 50p 1u 2u ]
  alter @vpd[pulse] = [ 0 0 0 50p 50p 1u 2u ]
  alter @vpdb[pulse] = [ $&vh $&vh 0 50p 50p 1u 2u ]
  tran 10p 20n
  let ib = vhold#branch
  let iu = ib[length(ib)-1]*1e6
  set iu_c = $&iu
  alter @vpu[pulse] = [ 0 0 0 50p 50p 1u 2u ]
  alter @vpub[pulse] = [ $&vh $&vh 0 50p 50p 1u 2u ]
  alter @vpd[pulse] = [ $&vh $&vh 0 50p 50p 1u 2u ]
  alter @vpdb[pulse] = [ 0 0 0 50p 50p 1u 2u ]
  tran 10p 20n
  let ib = vhold#branch
  let id = -ib[length(ib)-1]*1e6
  echo "i_up_code{$c}_ua = $iu_c"
  echo "i_dn_code{$c}_ua = $&id"
end

* matched 1 ns up and dn pulses at code 8
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter @vpu[pulse] = [ 0 $&vh 5n 50p 50p 1n 1u ]
alter @vpub[pulse] = [ $&vh 0 5n 50p 50p 1n 1u ]
alter @vpd[pulse] = [ 0 $&vh 5n 50p 50p 1n 1u ]
alter @vpdb[pulse] = [ $&vh 0 5n 50p 50p 1n 1u ]
tran 2p 20n
meas tran q_pair integ vhold#branch from=4n to=14n
let q_pair_fc = q_pair*1e15
echo "q_pair_fc = $&q_pair_fc"
alter @vpd[pulse] = [ 0 0 5n 50p 50p 1n 1u ]
alter @vpdb[pulse] = [ $&vh $&vh 5n 50p 50p 1n 1u ]
tran 2p 20n
meas tran q_up integ vhold#branch from=4n to=14n
let q_up_fc = q_up*1e15
echo "q_up_fc = $&q_up_fc"
alter @vpu[pulse] = [ 0 0 5n 50p 50p 1n 1u ]
alter @vpub[pulse] = [ $&vh $&vh 5n 50p 50p 1n 1u ]
alter @vpd[pulse] = [ 0 $&vh 5n 50p 50p 1n 1u ]
alter @vpdb[pulse] = [ $&vh 0 5n 50p 50p 1n 1u ]
tran 2p 20n
meas tran q_dn integ vhold#branch from=4n to=14n
let q_dn_fc = -q_dn*1e15
echo "q_dn_fc = $&q_dn_fc"
.endc

.end
