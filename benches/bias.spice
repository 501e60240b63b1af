bias: reference sinks, icp times r1 over temperature, vpre presets and buffer

.option method=trap
.include $ROOT/spice/filter.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* controls through kit buffers: sel 01, 00, 10, 11 each 1 us as in the band search and the K_VCO
* count, load step at 4.5 us, pd at 5.5 us
vsel1 sel1in 0 pwl(0 0 2u 0 2.0001u {vdd})
vsel0 sel0in 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 3u 0 3.0001u {vdd})
vpd pdin 0 pwl(0 0 5.5u 0 5.5001u {vdd})
vload loadin 0 pwl(0 0 4.5u 0 4.5001u {vdd})
vhold holdin 0 {vdd}
xb_sel1 sel1in vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
xb_sel0 sel0in vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
xb_pd pdin vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xb_load loadin vss vss vdd vdd load sky130_fd_sc_hd__buf_2
xb_hold holdin vss vss vdd vdd hold sky130_fd_sc_hd__buf_2

xdut vddb vss pd sel1 sel0 iref_cp iref_dac iref_ring iref_sd vpre bias

* sinks into diode pmos loads as in the blocks
vm_cp vdd dcp 0
vm_dac vdd ddac 0
vm_ring vdd dring 0
vm_sd vdd dsd 0
xl_cp iref_cp iref_cp dcp dcp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_dac iref_dac iref_dac ddac ddac sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_ring iref_ring iref_ring dring dring sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_sd iref_sd iref_sd dsd dsd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_iref_cp iref_cp vss 30f
cw_iref_dac iref_dac vss 30f
cw_iref_ring iref_ring vss 30f
cw_iref_sd iref_sd vss 30f

* vpre into the filter in hold, started empty
xf vdd vss hold vpre cp vctrl filter
xring vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_vpre vpre vss 30f
.ic v(cp)=0 v(xf.zero)=0 v(vctrl)=0

* load step on vpre, about 120 uA
xsw_load vpre load lr vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_load lr lr2 0
xr_load lr2 vss vss sky130_fd_pr__res_high_po_0p35 l=7.37

* r1 of the filter, same geometry, read at 100 mV
vr1 r1a 0 0.1
xr1 r1a vss vss sky130_fd_pr__res_high_po_0p35 l=7.37

.control
set num_threads=1

tran 1n 6.5u
meas tran vpre_01 find v(vpre) at=0.95u
meas tran vpre_00 find v(vpre) at=1.95u
meas tran vpre_10 find v(vpre) at=2.95u
meas tran vpre_11 find v(vpre) at=3.95u
meas tran v_ladder find v(vddb) at=1.95u
let t_start = 0
let t_00 = 0
let t_10 = 0
let tgt = vpre_01 - 0.85m
meas tran t_start when v(xf.zero)=$&tgt rise=1
let tgt = vpre_00 + 0.6m
meas tran t_00 when v(xf.zero)=$&tgt fall=1 td=1u
let tgt = vpre_10 - 1.1m
meas tran t_10 when v(xf.zero)=$&tgt rise=1 td=2u
let unsettled = (t_start le 0) + (t_00 le 1u) + (t_10 le 2u)
if unsettled gt 0
  echo "error: vpre did not settle within its step"
  quit 1
end
meas tran vpre_low_00 min v(vpre) from=1u to=1.5u
meas tran vpre_peak_10 max v(vpre) from=2u to=2.5u
let vpre_00_v = vpre_00
let vpre_01_v = vpre_01
let vpre_10_v = vpre_10
let vpre_11_v = vpre_11
let vpre_err_00_mv = (vpre_00 - v_ladder*12/36)*1e3
let vpre_err_01_mv = (vpre_01 - v_ladder*17/36)*1e3
let vpre_err_10_mv = (vpre_10 - v_ladder*22/36)*1e3
echo "vpre_00_v = $&vpre_00_v"
echo "vpre_01_v = $&vpre_01_v"
echo "vpre_10_v = $&vpre_10_v"
echo "vpre_11_v = $&vpre_11_v"
echo "vpre_err_00_mv = $&vpre_err_00_mv"
echo "vpre_err_01_mv = $&vpre_err_01_mv"
echo "vpre_err_10_mv = $&vpre_err_10_mv"
meas tran v_before find v(vpre) at=4.45u
meas tran v_loaded find v(vpre) at=4.95u
meas tran i_loaded find i(vm_load) at=4.95u
meas tran i_unloaded find i(vm_load) at=4.45u
meas tran idd_on avg i(vddb) from=3.5u to=3.95u
meas tran idd_off avg i(vddb) from=6u to=6.5u
let start_settle_ns = t_start*1e9
let step_00_settle_ns = (t_00 - 1u)*1e9
let step_10_settle_ns = (t_10 - 2u)*1e9
let rout_ohm = (v_before - v_loaded)/(i_loaded - i_unloaded)
let idd_on_ua = -idd_on*1e6
let idd_off_ua = -idd_off*1e6
meas tran v_supply find v(vddb) at=3.9u
let power_on_mw = idd_on_ua*v_supply/1e3
let power_off_mw = idd_off_ua*v_supply/1e3
echo "start_settle_ns = $&start_settle_ns"
echo "step_00_settle_ns = $&step_00_settle_ns"
echo "step_10_settle_ns = $&step_10_settle_ns"
echo "rout_ohm = $&rout_ohm"
let undershoot_00_mv = (vpre_00 - vpre_low_00)*1e3
let overshoot_10_mv = (vpre_peak_10 - vpre_10)*1e3
echo "undershoot_00_mv = $&undershoot_00_mv"
echo "overshoot_10_mv = $&overshoot_10_mv"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "power_on_mw = $&power_on_mw"
echo "power_off_mw = $&power_off_mw"

* sink currents at the corner's temperature
op
let i_cp_ua = i(vm_cp)*1e6
let i_dac_ua = i(vm_dac)*1e6
let i_ring_ua = i(vm_ring)*1e6
let i_sd_ua = i(vm_sd)*1e6
let isink = vector(4)
let isink[0] = i_cp_ua
let isink[1] = i_dac_ua
let isink[2] = i_ring_ua
let isink[3] = i_sd_ua
let sink_spread_pct = (vecmax(isink) - vecmin(isink))/mean(isink)*100
let v_iref_cp = v(iref_cp)
echo "i_cp_ua = $&i_cp_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "i_ring_ua = $&i_ring_ua"
echo "i_sd_ua = $&i_sd_ua"
echo "sink_spread_pct = $&sink_spread_pct"
echo "v_iref_cp = $&v_iref_cp"

* icp times r1 at three temperatures, typical process
option temp=-40
op
let icp_r1_mv_m40 = 20*i(vm_cp)*0.1/(-i(vr1))*1e3
option temp=27
op
let icp_r1_mv_27 = 20*i(vm_cp)*0.1/(-i(vr1))*1e3
option temp=125
op
let icp_r1_mv_125 = 20*i(vm_cp)*0.1/(-i(vr1))*1e3
let icp_r1 = vector(3)
let icp_r1[0] = op2.icp_r1_mv_m40
let icp_r1[1] = op3.icp_r1_mv_27
let icp_r1[2] = icp_r1_mv_125
let icp_r1_drift_pct = (vecmax(icp_r1) - vecmin(icp_r1))/icp_r1[1]*100
echo "icp_r1_mv_m40 = $&op2.icp_r1_mv_m40"
echo "icp_r1_mv_27 = $&op3.icp_r1_mv_27"
echo "icp_r1_mv_125 = $&icp_r1_mv_125"
echo "icp_r1_drift_pct = $&icp_r1_drift_pct"
.endc
.end
