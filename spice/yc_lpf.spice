* yc_lpf second-order loop filter
.subckt yc_lpf vctl vss

* Set the zero
xr vctl mid vss sky130_fd_pr__res_high_po w=1.41 l=35.65 $ 8.5 kohm, same width as the pump reference resistor

* Integrate
xc1u1 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit, 25 make C1 of 45 pF
xc1u2 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u3 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u4 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u5 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u6 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u7 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u8 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u9 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u10 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u11 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u12 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u13 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u14 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u15 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u16 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u17 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u18 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u19 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u20 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u21 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u22 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u23 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u24 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u25 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Filter the ripple
xc2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 11 fF brings the whole node to 1.9 pF, since the drawn bank with its varactor at its largest already holds 1.89 pF

.ends yc_lpf
