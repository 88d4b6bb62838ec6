# ------------------------------------------------------------------------------
# pll_ctrl.sdc   Timing constraints of the Limtank controller
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ==============================================================================
# Clocks
# ==============================================================================

# The reference reaches 128.1 MHz, so clk runs up to 64.05 MHz.
create_clock -name clk -period 15.6 [get_ports clk]

# fvco/64 with the oscillator at 4.6 GHz, the top of the band search
create_clock -name fb_count -period 13.9 [get_ports fb_count]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Ports
# ==============================================================================

set async_inputs   [get_ports {rst_n outside}]
set spi_inputs     [get_ports {spi_sclk spi_csn spi_mosi}]
set analog_outputs [get_ports {bias_en fast vco_en preset cp_en band[*] trim[*] lock cal_fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Outputs to the analog blocks
set at_clk [at_mean_arrival clk]
set_output_delay {*}$at_clk -max 2.0 $analog_outputs
set_output_delay {*}$at_clk -min 0.0 $analog_outputs

# spi_miso moves within three clk cycles (47 ns) of the falling sclk edge, and a
# 4 MHz master samples it 125 ns after that edge. The 10 ns given to the board
# and the master's setup leave most of the remaining 78 ns spare.
set_output_delay {*}$at_clk -max 10.0 [get_ports spi_miso]
set_output_delay {*}$at_clk -min 0.0  [get_ports spi_miso]

# Asynchronous inputs are given clk so that each has a clock. A bound then
# replaces the period, and they have no hold check.
set_input_delay {*}$at_clk 0.0 [concat $async_inputs $spi_inputs]

# outside and the release of rst_n pass two flip-flops
set_max_delay -ignore_clock_latency 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# sclk, csn and mosi are data oversampled by clk, not clocks. A 4 MHz master holds
# mosi for 125 ns on either side of the rising sclk edge, and clk samples sclk and
# mosi on the same edge, so their paths may differ by up to 100 ns (125 ns less
# one clk period). A bound of 10 ns on each keeps well inside that.
set_max_delay -ignore_clock_latency 10.0 -from $spi_inputs
set_false_path -hold -from $spi_inputs

# ==============================================================================
# Clock crossings
# ==============================================================================

# The Gray counts, the heartbeat, ref_stopped and stop_ack pass two flip-flops.
# Each path is bounded to 10 ns, under one 13.9 ns step of fb_count, so a Gray
# code is never sampled across two steps. Hold has no meaning between the
# unrelated clocks.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks fb_count] -to [get_clocks clk]
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks clk] -to [get_clocks fb_count]
set_false_path -hold -from [get_clocks fb_count] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb_count]
