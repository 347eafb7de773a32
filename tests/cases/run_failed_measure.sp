RC step with a measure that cannot trigger
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 5p 12n
.meas tran tpd_ns trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
* The input never reaches 2 V
.meas tran lost_ns trig v(in) val=2 rise=1 targ v(out) val=0.5 rise=1
.control
set num_threads=1
run
quit
.endc
.end
