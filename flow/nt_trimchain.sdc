current_design nt_trimchain

set clk_period 20.0

# CLOCKS
create_clock -name sclk -period $clk_period [get_ports sclk]

# The controller raises load at least half a period after the last rising edge of sclk, so
# load is a clock of the same period that rises at sclk's falling edge.
create_clock -name load -period $clk_period \
  -waveform [list [expr {$clk_period / 2}] [expr {$clk_period * 3 / 4}]] [get_ports load]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# sdi changes after the falling edge of sclk, like sdo.
set_input_delay -clock sclk -clock_fall -max 4.0 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdi]
set_output_delay -clock sclk -max 4.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# rst_n is released while sclk and load are idle. Recovery keeps a bound of one sclk edge, and
# removal is not timed.
set_input_delay -clock sclk 2.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The trim bits are static between loads and drive level shifters only.
set_output_delay -clock load 2.0 [get_ports {code[*] code_n[*]}]
