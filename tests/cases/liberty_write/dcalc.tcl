# table look-ups of the two drivers at one load each
read_liberty $env(SURGE_LIBERTY)
read_verilog $env(SURGE_NETLIST)
link_design two_drivers
set_load 0.0005 [get_ports z]
set_load 0.05 [get_ports y]
set_input_transition 0.9 [all_inputs]
report_net -digits 6 z
report_dcalc -from u1/A -to u1/Z -digits 6
report_dcalc -from u1/TE_B -to u1/Z -digits 6
report_dcalc -from u2/A -to u2/Y -digits 6
puts "surge: dcalc done"
