* ebufn_2 turn-off in a deck of our own: TE_B rises, Z sits on an ideal source at half VDD
* Filled in with Python's string.Template and run with ngspice -b. The models,
* netlist, cell name, A level and ramp come from the test.
$models
.temp 25
$netlist
vdd vdd 0 1.8
va a 0 $a_level
vte te_b 0 pwl(0 0 $ramp_start 0 $ramp_end 1.8)
vz z 0 0.9
xdut a te_b 0 0 vdd vdd z $cell

.control
tran $step $stop 0 $step
* the driver's current into Z, positive while it drives Z either way
let drive = $sign * i(vz)
let on = drive[0]
let half = 0.5 * on
meas tran t_input when v(te_b)=0.9 rise=1
meas tran t_half when drive=$$&half fall=1
print on t_input t_half
.endc
.end
