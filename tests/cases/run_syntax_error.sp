RC step with a broken resistor line
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k bogus
c1 out 0 1p
.tran 5p 12n
.control
set num_threads=1
run
quit
.endc
.end
