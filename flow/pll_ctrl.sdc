current_design pll_ctrl

# clocks
# dck is taken at the shortest division, 10 VCO periods at 550 MHz (18.2 ns), not the mean 20 ns
set ref_period 20.0
set dck_period 18.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name dck -period $dck_period [get_ports dck]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# register port and reference-domain outputs
set ref_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set ref_outputs [get_ports {reg_rdata[*] pd sel[*] hold fcount_en band[*] icp[*] lock tune_release}]
set_input_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $ref_inputs
set_input_delay -clock ref_clk -min 0.0 $ref_inputs
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# sign resolves 1.21 to 2.03 ns after sb, which rises with dck (signdet bench, ff and ss),
# and is taken at the next dck
set_input_delay -clock dck -max 2.5 [get_ports sign]
set_input_delay -clock dck -min 1.2 [get_ports sign]

# p must settle before the next divider edge, where the divider takes it. The shortest division,
# 10 periods, occurs only below N = 12, so that edge comes at least three periods of 1.67 ns
# after r7, less the retimer's 0.5 ns at ss. The DAC code is needed later, at the next r1.
set modulator_budget 4.5
set modulator_outputs [get_ports {p[*] therm[*] bin[*]}]
set_output_delay -clock dck -max [expr {$dck_period - $modulator_budget}] $modulator_outputs
set_output_delay -clock dck -min 0.0 $modulator_outputs

# trims step at most once in 16 comparisons
set trim_outputs [get_ports {gain_trim[*] offset_trim[*]}]
set_output_delay -clock dck -max [expr {0.5 * $dck_period}] $trim_outputs
set_output_delay -clock dck -min 0.0 $trim_outputs

# asynchronous inputs, each into synchronisers; the input delay gives their paths a start,
# and the maximum delays below replace its clock
set_input_delay -clock ref_clk 0.0 [get_ports {count[*] dacen rst_n}]
# the Gray count steps every two VCO periods (1.8 ns at 1.1 GHz), so its bits are held within 1.5 ns
set_max_delay 1.5 -ignore_clock_latency -from [get_ports {count[*]}]
set_false_path -hold -from [get_ports {count[*]}]
# dacen is sampled on both reference edges; its path shifts the lock window, which has two VCO periods each side
set_max_delay 1.0 -ignore_clock_latency -from [get_ports dacen]
set_false_path -hold -from [get_ports dacen]
# reset is asserted at once and released through a synchroniser on each clock
set_max_delay $ref_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# crossings: handshake requests and acknowledges into synchronisers, words held until the
# acknowledge, and the modulator's preset and reset release, which change while the held
# divider stops dck; one dck period bounds them all
set_max_delay $dck_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks dck]
set_max_delay $dck_period -ignore_clock_latency -from [get_clocks dck] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks dck]
set_false_path -hold -from [get_clocks dck] -to [get_clocks ref_clk]

# the start word is frozen a reference period before hold falls, and the first dck follows a
# whole division later, so its paths into the modulator get both periods; p, therm and bin
# must settle within that reference period, which the bound less the output delay leaves
set start_registers [get_cells {start_word* start_cancel*}]
set_max_delay [expr {$ref_period + $dck_period}] -ignore_clock_latency -from $start_registers -to [get_clocks dck]
set_max_delay [expr {$ref_period + $dck_period - $modulator_budget}] -ignore_clock_latency -from $start_registers -to $modulator_outputs
