# Yosys driver: yosys -c synth/map.tcl, with SURGE_LIBERTY, SURGE_VERILOG,
# SURGE_TOP and SURGE_MAPPED set

set liberty $::env(SURGE_LIBERTY)
set top $::env(SURGE_TOP)
set mapped $::env(SURGE_MAPPED)
set here [file dirname [file normalize [info script]]]

# read and flatten
yosys read_liberty -lib $liberty
yosys read_verilog $::env(SURGE_VERILOG)
yosys hierarchy -check -top $top

# Yosys's own abc pass would run the default script with scorr, so it is
# left out here and the one mapping pass below uses our script
yosys synth -top $top -flatten -noabc

# map onto the library
yosys abc -liberty $liberty -script $here/abc.script
yosys opt_clean -purge

# only library cells may remain
yosys select -assert-none {t:$*}
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr -noexpr -nohex -nodec $mapped
