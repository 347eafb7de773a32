tb_vco_core: oscillator with coil and bank at code 15 and vctl 1.4 V
.include ../spice/yc_vco_core.spice
.include ../spice/yc_coil.spice
.include ../spice/yc_bank.spice
.include ../spice/yc_bias.spice
.include ../spice/yc_div2_cml.spice
.include ../spice/yc_outbuf.spice

* supply, with the core fed through its own ammeter
vdd vdd 0 {vdd}
vcore vdd core_vdd 0

* bias with stand-ins for the pump and preset inputs
xbias vdd 0 nbias pbias ibias_cp ibias_pre yc_bias
xcpin ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprein ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control voltage and band code 15, where the tank's Q is lowest
vctl vctl 0 1.4
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}

* oscillator
xcore core_vdd 0 ctap tank_p tank_n pbias yc_vco_core
xcoil tank_p tank_n ctap 0 yc_coil
xbank tank_p tank_n vctl b0 b1 b2 b3 vdd 0 yc_bank
cw_tank_p tank_p 0 15f
cw_tank_n tank_n 0 15f
cw_ctap ctap 0 10f

* divider and buffer on the tank, each with its own next stage
xdiv vdd 0 tank_p tank_n div2 nbias yc_div2_cml
xtspc div2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xbuf vdd 0 tank_p tank_n clk_p clk_n nbias yc_outbuf
xpad_p clk_p 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xpad_n clk_n 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* Start near the running common mode and kick the tank once, below its running swing.
* A differential .ic would put a large DC current into the coil at t = 0.
.ic v(ctap)=0.8
ikick tank_p tank_n pulse(0 5m 0 10p 10p 40p 1)
.options method=trap

.control
set num_threads=1
set numdgt=8
* At tt and -40 C a 2.5 ps step read the sustain ratio within 3e-5 and the frequency within 0.02% of a 1.25 ps one
tran 2.5p 30n 0 2.5p

* frequency over the last 12 whole cycles
meas tran t_first when v(tank_p)=v(tank_n) rise=1 td=4.5n
meas tran t_last when v(tank_p)=v(tank_n) rise=13 td=4.5n
let f_ghz = 12e-9 / (t_last - t_first)

* swing, common mode and tail current over the same span
meas tran tank_max max v(tank_p) from=4.5n to=8n
meas tran tank_min min v(tank_p) from=4.5n to=8n
meas tran tank_avg avg v(tank_p) from=4.5n to=8n
meas tran core_i avg i(vcore) from=4.5n to=8n
let amp_v = (tank_max - tank_min) / 2
let cm_v = tank_avg
let itail_ma = 1000 * core_i

* swing at the end against the swing early on
meas tran late_max max v(tank_p) from=26.5n to=30n
meas tran late_min min v(tank_p) from=26.5n to=30n
let sustain_ratio = (late_max - late_min) / (tank_max - tank_min)
print f_ghz amp_v cm_v itail_ma sustain_ratio
.endc
.end
