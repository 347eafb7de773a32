tb_bank: differential capacitance of the bank at the band ends and window edges
.include ../spice/yc_bank.spice
.param code0=0 code1=0 code2=0 code3=0 vctl_v=0.9

* hold the tank ports at the running common mode and drive them in antiphase
vp tank_p 0 dc 0.8 ac 0.5
vn tank_n 0 dc 0.8 ac 0.5 180
vdd vdd 0 {vdd}
vctl vctl 0 {vctl_v}
vb0 b0 0 {code0*vdd}
vb1 b1 0 {code1*vdd}
vb2 b2 0 {code2*vdd}
vb3 b3 0 {code3*vdd}
xbank tank_p tank_n vctl b0 b1 b2 b3 vdd 0 yc_bank

.control
set num_threads=1
set numdgt=8

* Highest band
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam code3=0
alterparam vctl_v=0.4
reset
ac lin 1 4e9 4e9
let y = (i(vn) - i(vp)) / 2
let cdiff_c0_v0p4_ff = 1e15 * imag(y) / (2 * pi * 4e9)
let q_c0_v0p4 = imag(y) / real(y)
print cdiff_c0_v0p4_ff q_c0_v0p4
set c_c0_v0p4 = $&cdiff_c0_v0p4_ff

alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam code3=0
alterparam vctl_v=1.4
reset
ac lin 1 4e9 4e9
let y = (i(vn) - i(vp)) / 2
let cdiff_c0_v1p4_ff = 1e15 * imag(y) / (2 * pi * 4e9)
let q_c0_v1p4 = imag(y) / real(y)
print cdiff_c0_v1p4_ff q_c0_v1p4
set c_c0_v1p4 = $&cdiff_c0_v1p4_ff

* Unit step at the window centre
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam code3=0
alterparam vctl_v=0.9
reset
ac lin 1 4e9 4e9
let y = (i(vn) - i(vp)) / 2
let cdiff_c0_v0p9_ff = 1e15 * imag(y) / (2 * pi * 4e9)
let q_c0_v0p9 = imag(y) / real(y)
print cdiff_c0_v0p9_ff q_c0_v0p9
set c_c0_v0p9 = $&cdiff_c0_v0p9_ff

alterparam code0=1
alterparam code1=0
alterparam code2=0
alterparam code3=0
alterparam vctl_v=0.9
reset
ac lin 1 4e9 4e9
let y = (i(vn) - i(vp)) / 2
let cdiff_c1_v0p9_ff = 1e15 * imag(y) / (2 * pi * 4e9)
let q_c1_v0p9 = imag(y) / real(y)
print cdiff_c1_v0p9_ff q_c1_v0p9
set c_c1_v0p9 = $&cdiff_c1_v0p9_ff

* Lowest band
alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam code3=1
alterparam vctl_v=0.4
reset
ac lin 1 4e9 4e9
let y = (i(vn) - i(vp)) / 2
let cdiff_c15_v0p4_ff = 1e15 * imag(y) / (2 * pi * 4e9)
let q_c15_v0p4 = imag(y) / real(y)
print cdiff_c15_v0p4_ff q_c15_v0p4
set c_c15_v0p4 = $&cdiff_c15_v0p4_ff

alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam code3=1
alterparam vctl_v=1.4
reset
ac lin 1 4e9 4e9
let y = (i(vn) - i(vp)) / 2
let cdiff_c15_v1p4_ff = 1e15 * imag(y) / (2 * pi * 4e9)
let q_c15_v1p4 = imag(y) / real(y)
print cdiff_c15_v1p4_ff q_c15_v1p4
set c_c15_v1p4 = $&cdiff_c15_v1p4_ff
* Unit step and varactor span
let lsb_ff = $c_c1_v0p9 - $c_c0_v0p9
let bank_span_ff = $c_c15_v0p4 - $c_c0_v0p4
let varactor_span_ff = $c_c0_v1p4 - $c_c0_v0p4
print lsb_ff bank_span_ff varactor_span_ff
.endc
.end
