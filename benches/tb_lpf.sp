* yc_lpf impedance on the control node
.include ../spice/yc_lpf.spice
.include ../spice/yc_bank.spice
.param vdd=1.8

* Set band code 8
vsup vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}

* Load vctl with the bank's varactor at the tank's common mode
vtp tank_p 0 0.8
vtn tank_n 0 0.8
xbank tank_p tank_n vctl b0 b1 b2 b3 vdd 0 yc_bank

* Drive the filter with a test current, vctl held at 0.9 V through 1 Gohm
xlpf vctl 0 yc_lpf
itest 0 vctl dc 0 ac 1
vhold hold 0 0.9
rhold hold vctl 1g

.control
set num_threads=1
ac dec 20 1k 1g

* Read C2 at 1 GHz and the total at 1 kHz
let y = 1 / v(vctl)
let w = 2 * pi * real(frequency)
let last = length(frequency) - 1
let c_total_pf = 1e12 * imag(y[0]) / w[0]
let c2_pf = 1e12 * imag(y[last]) / w[last]

* Read R and C1 from the series branch at 1 MHz, the sixtieth point
let ys = y[60] - j(1) * w[60] * c2_pf * 1e-12
let zs = 1 / ys
let f_check_mhz = real(frequency[60]) / 1e6
let r_kohm = real(zs) / 1e3
let c1_pf = -1e12 / (w[60] * imag(zs))

* Compute the zero and pole
let fz_mhz = 1e3 / (2 * pi * r_kohm * c1_pf)
let fp_mhz = fz_mhz * (c1_pf + c2_pf) / c2_pf
print f_check_mhz r_kohm c1_pf c2_pf c_total_pf fz_mhz fp_mhz
.endc

.end
