RC step response for the run helpers
* 1 kohm and 1 pF give a 693 ps delay at half swing
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 5p 12n
.control
set num_threads=1
run
meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
let delay_ps = tpd * 1e12
print delay_ps
wrdata rc_pairs.txt v(in) v(out)
set wr_singlescale
wrdata rc_single.txt v(in) v(out)
quit
.endc
.end
