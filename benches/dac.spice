dac block bench
* klu factors the extracted cell's matrix in half the default solver's time
.option method=trap klu

vdd vdd 0 {vdd}
vss vss 0 0

* 10 uA sinks on the dac and pump iref from kit resistors and nmos mirrors
xrd vdd nrd vss sky130_fd_pr__res_high_po_0p35 l=95 $ about 88 kohm, 10 uA into the diode
xdd nrd nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode for matching
xmd irefd nrd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the diode
xrp vdd nrp vss sky130_fd_pr__res_high_po_0p35 l=95 $ about 88 kohm, 10 uA into the diode
xdp nrp nrp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode for matching
xmp irefp nrp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the diode

* dacen and the pump switches through kit buffers
ven en 0 dc 0 pulse(0 {vdd} 5n 50p 50p 4.142n 1u)
xben en vss vss vdd vdd dacen sky130_fd_sc_hd__buf_2
vpu pu 0 dc 0
vpub pub 0 dc {vdd}
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}
xbu pu vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xbub pub vss vss vdd vdd upb sky130_fd_sc_hd__buf_2
xbd pd vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xbdb pdb vss vss vdd vdd dnb sky130_fd_sc_hd__buf_2

* code, trim and pump code through kit buffers
vt6 st6 0 dc 0
vt5 st5 0 dc 0
vt4 st4 0 dc 0
vt3 st3 0 dc {vdd}
vt2 st2 0 dc {vdd}
vt1 st1 0 dc {vdd}
vt0 st0 0 dc {vdd}
vb2 sb2 0 dc 0
vb1 sb1 0 dc 0
vb0 sb0 0 dc 0
vg5 sg5 0 dc 0
vg4 sg4 0 dc 0
vg3 sg3 0 dc 0
vg2 sg2 0 dc 0
vg1 sg1 0 dc 0
vg0 sg0 0 dc 0
vicp3 sicp3 0 dc {vdd}
vicp2 sicp2 0 dc 0
vicp1 sicp1 0 dc 0
vicp0 sicp0 0 dc 0
xbt6 st6 vss vss vdd vdd t6 sky130_fd_sc_hd__buf_2
xbt5 st5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 st4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 st3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 st2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 st1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 st0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xbb2 sb2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb1 sb1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb0 sb0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbg5 sg5 vss vss vdd vdd g5 sky130_fd_sc_hd__buf_2
xbg4 sg4 vss vss vdd vdd g4 sky130_fd_sc_hd__buf_2
xbg3 sg3 vss vss vdd vdd g3 sky130_fd_sc_hd__buf_2
xbg2 sg2 vss vss vdd vdd g2 sky130_fd_sc_hd__buf_2
xbg1 sg1 vss vss vdd vdd g1 sky130_fd_sc_hd__buf_2
xbg0 sg0 vss vss vdd vdd g0 sky130_fd_sc_hd__buf_2
xbicp3 sicp3 vss vss vdd vdd icp3 sky130_fd_sc_hd__buf_2
xbicp2 sicp2 vss vss vdd vdd icp2 sky130_fd_sc_hd__buf_2
xbicp1 sicp1 vss vss vdd vdd icp1 sky130_fd_sc_hd__buf_2
xbicp0 sicp0 vss vss vdd vdd icp0 sky130_fd_sc_hd__buf_2

* one cell drives out, from its dac in the first nine transients and from its pump in the last,
* because a second cell idle in nine of ten transients doubled the cost of every step
xcell vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0
+ icp3 icp2 icp1 icp0 irefp irefd out pump_dac

* output held at mid window through 100 ohm
vhold hold 0 dc 0.85
rhold hold out 100 $ small against the cell's output resistance
cw_out out vss 5f $ wire estimate

.control
set num_threads=1
let vh = @vdd[dc]
let tvco = 1/965.625e6

* dac charge per 4 T_VCO dacen pulse by code, trim 0
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
tran 2p 20n
meas tran qd integ vhold#branch from=4n to=18n
let q = -qd*1e15
echo "q_dac_code0_fc = $&q"
set q0 = $&q
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = $&vh
alter vt0 dc = $&vh
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
tran 2p 20n
meas tran qd integ vhold#branch from=4n to=18n
let q = -qd*1e15
echo "q_dac_code16_fc = $&q"
set q16 = $&q
alter vt6 dc = 0
alter vt5 dc = $&vh
alter vt4 dc = $&vh
alter vt3 dc = $&vh
alter vt2 dc = $&vh
alter vt1 dc = $&vh
alter vt0 dc = $&vh
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
tran 2p 20n
meas tran qd integ vhold#branch from=4n to=18n
let q = -qd*1e15
echo "q_dac_code48_fc = $&q"
set q48 = $&q
alter vt6 dc = $&vh
alter vt5 dc = $&vh
alter vt4 dc = $&vh
alter vt3 dc = $&vh
alter vt2 dc = $&vh
alter vt1 dc = $&vh
alter vt0 dc = $&vh
alter vb2 dc = $&vh
alter vb1 dc = $&vh
alter vb0 dc = $&vh
tran 2p 20n
meas tran qd integ vhold#branch from=4n to=18n
let q = -qd*1e15
echo "q_dac_code63_fc = $&q"
meas tran qoff integ vhold#branch from=1n to=4n
let ioff = -qoff/3n*1e9
echo "i_off_code63_na = $&ioff"
set q63 = $&q
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = $&vh
alter vt2 dc = $&vh
alter vt1 dc = $&vh
alter vt0 dc = $&vh
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
tran 2p 20n
meas tran qd integ vhold#branch from=4n to=18n
let q = -qd*1e15
echo "q_dac_code32_fc = $&q"
set q32 = $&q

* trim at code 32
alter vg5 dc = 0
alter vg4 dc = 0
alter vg3 dc = 0
alter vg2 dc = 0
alter vg1 dc = 0
alter vg0 dc = $&vh
tran 2p 20n
meas tran qd integ vhold#branch from=4n to=18n
let g = 100*(-qd*1e15/$q32 - 1)
echo "gain_p1_pct = $&g"
alter vg5 dc = $&vh
alter vg4 dc = $&vh
alter vg3 dc = $&vh
alter vg2 dc = $&vh
alter vg1 dc = $&vh
alter vg0 dc = $&vh
tran 2p 20n
meas tran qd integ vhold#branch from=4n to=18n
let g = 100*(-qd*1e15/$q32 - 1)
echo "gain_m1_pct = $&g"
alter vg5 dc = $&vh
alter vg4 dc = 0
alter vg3 dc = $&vh
alter vg2 dc = $&vh
alter vg1 dc = 0
alter vg0 dc = 0
tran 2p 20n
meas tran qd integ vhold#branch from=4n to=18n
let g = 100*(-qd*1e15/$q32 - 1)
echo "gain_m20_pct = $&g"
alter vg5 dc = 0
alter vg4 dc = $&vh
alter vg3 dc = 0
alter vg2 dc = 0
alter vg1 dc = $&vh
alter vg0 dc = $&vh
tran 2p 20n
meas tran qd integ vhold#branch from=4n to=18n
let g = 100*(-qd*1e15/$q32 - 1)
echo "gain_p19_pct = $&g"
alter vg5 dc = 0
alter vg4 dc = 0
alter vg3 dc = 0
alter vg2 dc = 0
alter vg1 dc = 0
alter vg0 dc = 0

* pump up charge over one T_VCO at code 8
alter @ven[pulse] = [ 0 0 5n 50p 50p 4.142n 1u ]
alter @vpu[pulse] = [ 0 $&vh 5n 50p 50p $&tvco 1u ]
alter @vpub[pulse] = [ $&vh 0 5n 50p 50p $&tvco 1u ]
tran 2p 20n
meas tran qp integ vhold#branch from=4n to=18n
let qpump = qp*1e15
echo "q_pump_1tvco_fc = $&qpump"
let r = 100*$q32/qpump
echo "dac_pump_ratio_pct = $&r"
.endc

.end
