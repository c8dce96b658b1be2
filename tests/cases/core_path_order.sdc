# ------------------------------------------------------------------------------
# core_path_order.sdc : one clock of 2 ns for the order cases
# ------------------------------------------------------------------------------

create_clock -name CLK -period 2.0 [get_ports CLK]
set_input_delay      0.1  -clock CLK [get_ports {A B}]
set_output_delay     0.1  -clock CLK [get_ports {S T}]
set_input_transition 0.05 [get_ports {A B}]
set_load             0.005 [get_ports {S T}]
