* yc_lpf and the whole control node
.include ../spice/yc_lpf.spice
.include ../spice/yc_vco_core.spice
.include ../spice/yc_coil.spice
.include ../spice/yc_bank.spice
.include ../spice/yc_bias.spice
.include ../spice/yc_preset.spice
.include ../spice/yc_cp.spice
.param vctl_v=1.4

* Drive the filter alone with a test current, held at 0.9 V through 1 Gohm
* The wells' port is left open, so that R3 carries no current and the sweep sees R, C1 and C2 alone.
xlpf vctl vc1 open 0 yc_lpf
itest 0 vctl dc 0 ac 1
vhold hold 0 0.9
rhold hold vctl 1g

* Drive R3 from the wells' port with the other two ports held
xlpf3 r3_vctl r3_vc1 r3_well 0 yc_lpf
vr3_vctl r3_vctl 0 0.9
vr3_vc1 r3_vc1 0 0.9
vr3_well r3_well 0 dc 0.9 ac 1

* Bias for the loads on the second node
vsup vdd 0 {vdd}
xbias vdd 0 nbias pbias ibias_cp ibias_pre yc_bias

* Load a second node as vctl is loaded in yc_pll, the varactor behind R3
* The oscillator is not running, so the tank sits at its operating point and the gates at vss.
* The source on C1 carries the zero resistor's current, which is real and leaves the node's capacitance alone.
vload node 0 dc {vctl_v} ac 1
xlpf2 node node_c1 well 0 yc_lpf
xcore vdd 0 ctap tank_p tank_n pbias yc_vco_core
xcoil tank_p tank_n ctap 0 yc_coil
xbank tank_p tank_n well 0 0 0 vdd vdd 0 yc_bank
cw_tank_p tank_p 0 15f
cw_tank_n tank_n 0 15f
cw_ctap ctap 0 10f
cw_vco well 0 10f
cw_pll node 0 25f
xpreset vdd 0 0 node node_c1 ibias_pre level_low level_high yc_preset
vload_c1 node_c1 0 dc {vctl_v}
xcp vdd 0 0 vdd 0 vdd node ibias_cp 0 0 0 0 yc_cp

.control
set num_threads=1
set numdgt=6

* Sweep the filter
ac dec 20 1k 1g

* Read C2 at 1 GHz
let y = 1 / v(vctl)
let w = 2 * pi * real(frequency)
let last = length(frequency) - 1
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
print f_check_mhz r_kohm c1_pf c2_pf fz_mhz fp_mhz

* Read R3 at 1 MHz from the wells' port
let r3_kohm = 1e-3 / real(-i(vr3_well)[60])
print r3_kohm

* Load at the bottom and middle of the window, at 2 MHz
alterparam vctl_v=0.5
reset
ac lin 1 2e6 2e6
let load_0p5_pf = -1e12 * imag(i(vload)) / (2 * pi * 2e6)
print load_0p5_pf
alterparam vctl_v=0.9
reset
ac lin 1 2e6 2e6
let load_0p9_pf = -1e12 * imag(i(vload)) / (2 * pi * 2e6)
print load_0p9_pf

* Whole node at the top, where the varactor is largest
alterparam vctl_v=1.4
reset
ac lin 1 2e6 2e6
let vctl_node_pf = -1e12 * imag(i(vload)) / (2 * pi * 2e6)
print vctl_node_pf

* Pole of the wells behind R3, at the top
ac dec 20 1e6 1e10
meas ac well_pole_hz when vm(well)=0.7071 fall=1
let well_pole_mhz = well_pole_hz / 1e6
print well_pole_mhz
.endc

.end
