# Arrival through one cell of the linear library

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# Time the cell from its input port to its loaded output port
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]
report_checks -rise_to [all_outputs] -digits 5
report_checks -fall_to [all_outputs] -digits 5
