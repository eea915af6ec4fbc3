* C_Z of ebufn_2 with the driver off
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include ebufn_2.sp
vdd vdd 0 1.8
va a 0 0
vte te_b 0 1.8
vz z 0 pulse(0 1.8 10p 50p 50p 1n 4n)
x1 a te_b 0 0 vdd vdd z sky130_fd_sc_hd__ebufn_2
.control
tran 0.5p 2.2n
meas tran qr integ i(vz) from=0 to=1.06n
meas tran qf integ i(vz) from=1.06n to=2.2n
let cr = -qr/1.8
let cf = qf/1.8
print cr cf
alter va dc=1.8
tran 0.5p 2.2n
meas tran qr integ i(vz) from=0 to=1.06n
meas tran qf integ i(vz) from=1.06n to=2.2n
let cr = -qr/1.8
let cf = qf/1.8
print cr cf
.endc
.end
