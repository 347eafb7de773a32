* Bank in the form that signoff extract writes, cut to one bit and two varactor fingers a side
.subckt yc_bank tank_p tank_n vctl b0 b1 b2 b3 vdd
+ vss
X0 sw_p0 b0 sw_n0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2 l=0.15
X1 sw_p0 off0 vss sky130_fd_pr__res_high_po_0p35 l=10
X2 off0 sw_n0 vss sky130_fd_pr__res_high_po_0p35 l=10
X3 off0 b0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X4 off0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X5 tank_p sw_p0 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
X6 tank_n sw_n0 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
X7 var_p tank_p sky130_fd_pr__cap_mim_m3_1 w=36 l=36
X8 var_n tank_n sky130_fd_pr__cap_mim_m3_1 w=36 l=36
X9 vctl var_p vctl vctl sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X10 vctl var_p vctl vctl sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X11 vctl var_n vctl vctl sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X12 vctl var_n vctl vctl sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X13 vss var_p vss sky130_fd_pr__res_high_po_1p41 l=3
X14 var_n vss vss sky130_fd_pr__res_high_po_1p41 l=3
X15 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=18.53 l=18.53
Cw0 tank_p var_p 1.2e-15
Cw1 tank_n var_n 1.2e-15
Cw2 vctl vss 3.4e-14
.ends yc_bank
