tb_coil: differential inductance and Q of the tank coil at 4 GHz
.include ../spice/yc_coil.spice

* drive across the ends with the tap at ground
iac tank_n tank_p dc 0 ac 1
vtap ctap 0 0
xcoil tank_p tank_n ctap 0 yc_coil

.control
set num_threads=1
set numdgt=8
ac lin 1 4e9 4e9

* impedance of the pi model seen across the ends
let z = v(tank_p) - v(tank_n)
let l_nh = 1e9 * imag(z) / (2 * pi * 4e9)
let q = imag(z) / real(z)
let r_ohm = real(z)
print l_nh q r_ohm
.endc
.end
