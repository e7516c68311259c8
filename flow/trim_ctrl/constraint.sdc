# Trim controller at 100 MHz
current_design trim_ctrl

set clk_name clk
set clk_period 10
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports clk]

# Port budgets
# Every register moves on the falling edge of clk. The macro's Q settles after its strobe on the
# rising edge, and TRIM_EN and TRIM must reach its input latches before the next rising edge, so
# the budgets count from the rising edge and leave the registers half a period on each side.
set io_delay [expr {$clk_period * $clk_io_pct}]
set_input_delay $io_delay -clock $clk_name [get_ports {start fuse[*]}]

# Q of the macro, up to its access limit of 3.5 ns after the rising edge
set_input_delay 3.5 -clock $clk_name [get_ports {sense[*]}]
set_output_delay $io_delay -clock $clk_name [all_outputs]

# Asynchronous reset
# Its release must reach every register within one period from the port, and it has no hold check.
set_input_delay 0 -clock $clk_name [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
