slow tuning path on the ring's bias, held and released

.option method=trap
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vsense vdd vdd_slow 0

* 10 uA sinks into the rings' iref
xrref vdd ref vss sky130_fd_pr__res_high_po_0p35 l=120
xnref ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink iref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink2 iref2 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band 5 through logic buffers
vhigh high 0 {vdd}
xdrive0 high vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xdrive1 vss vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xdrive2 high vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xdrive3 vss vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xdrive4 vss vss vss vdd vdd band4 sky130_fd_sc_hd__buf_2

* release through a logic buffer, vctrl through the filter's output resistance
vrel relsource 0 pwl(0 0 1 0)
xdrel relsource vss vss vdd vdd release sky130_fd_sc_hd__buf_2
vset setpoint 0 {0.85*vdd/1.8}
xrset setpoint vctrl vss sky130_fd_pr__res_high_po_0p35 l=5.2

* path under test, loaded by the ring
xslow vdd_slow vss vctrl release itune slowtune
vtune itune pbias 0
xring vdd vss vctrl band4 band3 band2 band1 band0 iref ring_out pbias ring

* copy with its integrator node forced, for gm, gain ratio and range
vforce xcopy.vint 0 {0.85*vdd/1.8}
xcopy vdd vss vctrl2 high itune2 slowtune
vset2 vctrl2 0 {0.85*vdd/1.8} ac 0
vtune2 itune2 pbias2 0
xring2 vdd vss vctrl2 band4 band3 band2 band1 band0 iref2 ring_out2 pbias2 ring

.ic v(xslow.vint)=0

.include $ROOT/spice/slowtune.spice
.include $ROOT/spice/ring.spice

.control
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"

* held
op
let x = v(xslow.vref)
set vref = "$&x"
let x = v(xslow.vint)
set held = "$&x"
let x = -i(vtune)
set itune_held = "$&x"
let x = i(vsense)
set isupply = "$&x"
destroy all

* integrator gm at the set point, integrator node held by vforce
alter vforce dc = $vref
let x = $vref + 0.005
set up = "$&x"
let x = $vref - 0.005
set down = "$&x"
alter vset2 dc = $up
op
let x = i(vforce)
set iup = "$&x"
let x = @m.xring2.xpbias.msky130_fd_pr__pfet_01v8_lvt[id]
set diode_up = "$&x"
destroy all
alter vset2 dc = $down
op
let x = i(vforce)
set idown = "$&x"
let x = @m.xring2.xpbias.msky130_fd_pr__pfet_01v8_lvt[id]
set diode_down = "$&x"
destroy all
let x = abs($iup - $idown)/0.01
set gm = "$&x"
let x = abs($diode_up - $diode_down)/0.01
set g_vctrl = "$&x"

* second input's gain against vctrl's, both as current in the ring's bias diode
alter vset2 dc = $vref
alter vforce dc = $up
op
let x = @m.xring2.xpbias.msky130_fd_pr__pfet_01v8_lvt[id]
set diode_up = "$&x"
destroy all
alter vforce dc = $down
op
let x = @m.xring2.xpbias.msky130_fd_pr__pfet_01v8_lvt[id]
set diode_down = "$&x"
destroy all
let x = abs($diode_up - $diode_down)/0.01
set g_slow = "$&x"

* integrating capacitance from the forced node's current at 10 kHz
alter vforce dc = $vref
alter vforce ac = 1
ac lin 1 10k 10k
let x = abs(imag(i(vforce)))/(2*pi*1e4)
set cint = "$&x"
destroy all
alter vforce ac = 0

* range, integrator node 0.35 V either side of the set point; sinking from the ring counts positive
let x = $vref + 0.35
set top = "$&x"
let x = $vref - 0.35
set bottom = "$&x"
alter vforce dc = $top
op
let x = -i(vtune2)
set itune_high = "$&x"
destroy all
alter vforce dc = $bottom
op
let x = -i(vtune2)
set itune_low = "$&x"
destroy all

* released, vctrl 0.1 V off the set point: the integrator runs to its rails
alter vrel pwl = [ 0 $supply 1 $supply ]
let x = $vref + 0.1
set over = "$&x"
alter vset dc = $over
op
let x = v(xslow.vint)
set vint_high = "$&x"
destroy all
let x = $vref - 0.1
set under = "$&x"
alter vset dc = $under
op
let x = v(xslow.vint)
set vint_low = "$&x"
destroy all

* hold from an empty capacitor, released at 3 us with vctrl 20 mV high
let x = $vref + 0.02
set nudge = "$&x"
let x = $vref - 0.002
set near = "$&x"
alter vset dc = $nudge
alter vrel pwl = [ 0 0 3e-6 0 3.05e-6 $supply ]
tran 1n 6e-6 0 5n
let settle = -1
let vheld = -1
let ramp_low = -1
let ramp_high = -1
meas tran settle when v(xslow.vint)=$near rise=1
meas tran vheld find v(xslow.vint) at=2.9e-6
meas tran ramp_low find v(xslow.vint) at=4e-6
meas tran ramp_high find v(xslow.vint) at=6e-6
if settle < 0
  echo "slowtune_block: the held node never came within 2 mV of the set point"
  quit 1
end
if ramp_low < 0
  echo "slowtune_block: no integrator ramp"
  quit 1
end
if ramp_high < 0
  echo "slowtune_block: no integrator ramp"
  quit 1
end

* figures
let vref_v = $vref
let held_v = $held
let held_offset_mv = 1e3*($held - $vref)
let itune_held_ua = 1e6*$itune_held
let gm_us = 1e6*$gm
let cint_pf = 1e12*$cint
let gain_ratio = $g_slow/$g_vctrl
let bandwidth_khz = 1e-3*$gm*gain_ratio/(2*pi*$cint)
let itune_high_ua = 1e6*$itune_high
let itune_low_ua = 1e6*$itune_low
let range_high_mv = 1e3*$itune_high/$g_vctrl
let range_low_mv = 1e3*$itune_low/$g_vctrl
let vint_high_v = $vint_high
let vint_low_v = $vint_low
let hold_reach_us = 1e6*settle
let hold_error_mv = 1e3*(vheld - $vref)
let ramp_v_per_ms = (ramp_high - ramp_low)/2e-3
let ramp_expected_v_per_ms = $gm*0.02/$cint/1e3
let power_uw = 1e6*$supply*$isupply
echo "vref_v = $&vref_v"
echo "held_v = $&held_v"
echo "held_offset_mv = $&held_offset_mv"
echo "itune_held_ua = $&itune_held_ua"
echo "gm_us = $&gm_us"
echo "cint_pf = $&cint_pf"
echo "gain_ratio = $&gain_ratio"
echo "bandwidth_khz = $&bandwidth_khz"
echo "itune_high_ua = $&itune_high_ua"
echo "itune_low_ua = $&itune_low_ua"
echo "range_high_mv = $&range_high_mv"
echo "range_low_mv = $&range_low_mv"
echo "vint_high_v = $&vint_high_v"
echo "vint_low_v = $&vint_low_v"
echo "hold_reach_us = $&hold_reach_us"
echo "hold_error_mv = $&hold_error_mv"
echo "ramp_v_per_ms = $&ramp_v_per_ms"
echo "ramp_expected_v_per_ms = $&ramp_expected_v_per_ms"
echo "power_uw = $&power_uw"
.endc
.end
