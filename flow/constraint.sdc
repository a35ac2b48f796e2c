# ==================================================================================================
# constraint.sdc: clocks, ports and crossings of the control logic
# ==================================================================================================
current_design gadrix_ctrl

set clk_period 100.0
set io_max     20.0
set io_min     0.0
set crossing   10.0

# clocks
create_clock -name clk  -period $clk_period [get_ports clk]
create_clock -name sclk -period $clk_period [get_ports sclk]
create_clock -name hit0 -period $clk_period [get_ports {hit[0]}]
create_clock -name hit1 -period $clk_period [get_ports {hit[1]}]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SPI, mode 0
# The host launches mosi and csn on the falling sclk edge and samples miso on the rising one.
set_input_delay  -clock sclk -clock_fall -max $io_max [get_ports {csn mosi}]
set_input_delay  -clock sclk -clock_fall -min $io_min [get_ports {csn mosi}]
set_output_delay -clock sclk -max $io_max [get_ports miso]
set_output_delay -clock sclk -min $io_min [get_ports miso]

# register outputs to the level shifters
set_output_delay -clock sclk -max $io_max [get_ports {code_a* trim_a* code_b* trim_b* test_en*}]
set_output_delay -clock sclk -min $io_min [get_ports {code_a* trim_a* code_b* trim_b* test_en*}]
set_output_delay -clock clk  -max $io_max [get_ports ready]
set_output_delay -clock clk  -min $io_min [get_ports ready]

# asynchronous clocks
# -allow_paths keeps the crossings timed, so the bounds below hold instead of being cut.
set_clock_groups -asynchronous -allow_paths -name domains \
  -group [get_clocks clk] -group [get_clocks sclk] -group [get_clocks hit0] -group [get_clocks hit1]

# Gray counts into clk
# Bounding each bit's path well under the shortest hit spacing keeps the synchronised code one step at most.
set_max_delay -ignore_clock_latency $crossing -from [get_clocks hit0] -to [get_clocks clk]
set_max_delay -ignore_clock_latency $crossing -from [get_clocks hit1] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {hit0 hit1}] -to [get_clocks clk]

# capture toggle and COUNT_EN into clk, captured counts back to sclk
# The read side takes the captured registers only after PENDING has cleared, so they are static then.
set_max_delay -ignore_clock_latency $crossing -from [get_clocks sclk] -to [get_clocks clk]
set_max_delay -ignore_clock_latency $crossing -from [get_clocks clk]  -to [get_clocks sclk]
set_false_path -hold -from [get_clocks sclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]  -to [get_clocks sclk]

# asynchronous reset
set_max_delay $crossing -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
