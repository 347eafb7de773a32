* yc_lpf loop filter with well isolation
.subckt yc_lpf vctl vc1 vwell vss

* Set the zero
xr vctl vc1 vss sky130_fd_pr__res_high_po w=1.41 l=35.65 $ 8.5 kohm, same width as the pump reference resistor

* Integrate
xc1u1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit, 30 make C1 of 55 pF, 10 pF above the two-pole filter's to win back the margin that R3 and C2 take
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
xc1u26 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u27 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u28 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u29 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1u30 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Hold the pump's output against the tank
* The varactor's wells follow the tank's common mode at 2f0, so the varactor must never count as C2.
xc2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF is 40 ohm at 8 GHz against R3's 1 kohm, which divides the wells' 2f0 swing by 25 at vctl
xr3 vctl vwell vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ 1 kohm puts the wells' pole near 80 MHz with their 1.9 pF, over 20 times the highest crossover

.ends yc_lpf
