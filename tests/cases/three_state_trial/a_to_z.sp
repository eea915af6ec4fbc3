* ebufn_2 A to Z delay
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include ebufn_2.sp
vdd vdd 0 1.8
va a 0 pwl(0 0 100p 0 1.384176666666667e-10 1.8 1100p 1.8 1.1384176666666665e-09 0)
vte te_b 0 0
cl z 0 0.44f
x1 a te_b 0 0 vdd vdd z sky130_fd_sc_hd__ebufn_2
.control
alter cl = 0.4437e-15
tran 0.1p 2.2n
meas tran dr trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
meas tran df trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1
meas tran t1 when v(z)=0.36 rise=1
meas tran t2 when v(z)=1.44 rise=1
meas tran t3 when v(z)=1.44 fall=1
meas tran t4 when v(z)=0.36 fall=1
let sr = t2-t1
let sf = t4-t3
print dr df sr sf
destroy all
alter cl = 1.1994e-15
tran 0.1p 2.2n
meas tran dr trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
meas tran df trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1
meas tran t1 when v(z)=0.36 rise=1
meas tran t2 when v(z)=1.44 rise=1
meas tran t3 when v(z)=1.44 fall=1
meas tran t4 when v(z)=0.36 fall=1
let sr = t2-t1
let sf = t4-t3
print dr df sr sf
destroy all
.endc
.end
