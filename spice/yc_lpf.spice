* yc_lpf second-order loop filter
.subckt yc_lpf vctl vc1 vss

* Set the zero
xr vctl vc1 vss sky130_fd_pr__res_high_po w=1.41 l=35.65 $ 8.5 kohm, same width as the pump reference resistor

* Integrate
xc1u1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit, 25 make C1 of 45 pF
xc1u2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u12 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u13 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u14 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u15 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u16 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u17 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u18 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u19 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u20 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u21 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u22 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u23 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u24 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u25 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Filter the ripple
xc2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 11 fF brings the whole node to 1.9 pF, since the drawn bank with its varactor at its largest already holds 1.89 pF

.ends yc_lpf
