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
