# ------------------------------------------------------------------------------
# adder16.sdc : one clock, timed at the slow corner
# ------------------------------------------------------------------------------

current_design adder16

set clk_period 5.0
set clk_io_pct 0.2

create_clock -name CLK -period $clk_period [get_ports CLK]

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock CLK [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock CLK [all_outputs]
