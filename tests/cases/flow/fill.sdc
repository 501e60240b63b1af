###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]
create_clock -name dck -period 18.0000 [get_ports {dck}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
