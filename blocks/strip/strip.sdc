current_design strip

set clk_period 20.0
set io_delay 2.0

create_clock -name strip_clock -period $clk_period

set_input_delay $io_delay -clock strip_clock [all_inputs]
set_output_delay $io_delay -clock strip_clock [all_outputs]
