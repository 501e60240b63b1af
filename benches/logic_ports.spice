.subckt logic_high vdd vss out
xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1
xbuf high vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends logic_high

.subckt logic_low vdd vss out
xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1
xbuf low vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends logic_low

.subckt logic_out vdd vss in out
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
cw_out out vss 5f
.ends logic_out

.subckt ring_bias_load vdd vss iref
xpref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ring_bias_load
