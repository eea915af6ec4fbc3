# OpenSTA: longest paths of a mapped design, sta -no_init -no_splash -exit sta/paths.tcl
# with SURGE_LIBERTY, SURGE_MAPPED, SURGE_TOP, SURGE_SLEW_NS, SURGE_LOAD_PF,
# SURGE_GROUP_PATHS, SURGE_ENDPOINT_PATHS and optionally SURGE_OUTPUTS set

read_liberty $::env(SURGE_LIBERTY)
read_verilog $::env(SURGE_MAPPED)
link_design $::env(SURGE_TOP)

# drive and load
set_input_transition $::env(SURGE_SLEW_NS) [all_inputs]
set_load -pin_load $::env(SURGE_LOAD_PF) [all_outputs]

# The deck has no wires, so every net gets a wire capacitance of zero, which
# also overrides a default_wire_load in the library header.
set_load 0 [get_nets *]

set counts [list -group_path_count $::env(SURGE_GROUP_PATHS) -endpoint_path_count $::env(SURGE_ENDPOINT_PATHS)]
set fields [list -fields {slew cap input_pins} -format full_clock_expanded -digits 6]

# worst paths of the design, or more paths to each named output alone
if {[info exists ::env(SURGE_OUTPUTS)]} {
    foreach name $::env(SURGE_OUTPUTS) {
        report_checks -path_delay max -unconstrained -to [get_ports $name] {*}$counts {*}$fields
    }
} else {
    report_checks -path_delay max -unconstrained {*}$counts {*}$fields
}
