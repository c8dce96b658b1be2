# ------------------------------------------------------------------------------
# pinaccess.sdc : virtual clock for the clock-less array
# ------------------------------------------------------------------------------

current_design pinaccess

create_clock -name virtual -period 10.0
set_input_delay  0.0 -clock virtual [all_inputs]
set_output_delay 0.0 -clock virtual [all_outputs]
