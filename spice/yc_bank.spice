* Switched capacitor bank and varactor
.subckt yc_bank tank_p tank_n vctl b0 b1 b2 b3 vdd vss

* Off level
* An off switch's channel nodes follow about 0.9 of the tank's swing, which reaches 0.89 V at ff
* and 125 C. Held at vdd they peaked at 2.75 V, beyond the 1.95 V to which the 1.8 V models hold.
* At 0.44 of vdd they run from 0.19 to 1.76 V there, so the junctions stay reverse biased and the
* gate stays below the source at the trough. The level sits under vdd/2 because the swing rises
* further than it falls, as the junctions grow toward the trough.
* Each bit's off node is passed from vmid by an nfet_01v8_lvt whose gate sits at vdd when the bit
* is off. A pfet from vmid with its gate at 0 V sits below its threshold there, and bit 3 then took
* 20 us to settle at ss and -40 C against the 0.25 us that the search gives a code.
xrvt vdd vmid vss sky130_fd_pr__res_high_po w=0.7 l=25.7 $ 0.44 of vdd, 82 uA, so the whole bank recharges through 5.4 kohm
xrvb vmid vss vss sky130_fd_pr__res_high_po w=0.7 l=20

* Bit 0, one unit
xcp0 tank_p sw_p0 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36 $ 57 fF unit, about 40 MHz a step at 4 GHz
xcn0 tank_n sw_n0 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xsw0 sw_p0 b0 sw_n0 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ Q near 40 when on
xrp0 sw_p0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kohm holds the off switch at vmid
xrn0 sw_n0 off0 vss sky130_fd_pr__res_high_po w=0.35 l=10
xiv0p bar0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement of the bit, static load only
xiv0n bar0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlv0 vmid bar0 off0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3.9 kohm at ss and -40 C, well under the 10 kohm feeds
xin0 off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the on switch's channel at vss

* Bit 1, two units
xcp1a tank_p sw_p1 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp1b tank_p sw_p1 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn1a tank_n sw_n1 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn1b tank_n sw_n1 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xsw1 sw_p1 b1 sw_n1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ width scales with the capacitor
xrp1 sw_p1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrn1 sw_n1 off1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xiv1p bar1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiv1n bar1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlv1 vmid bar1 off1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 2, four units
xcp2a tank_p sw_p2 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp2b tank_p sw_p2 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp2c tank_p sw_p2 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp2d tank_p sw_p2 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn2a tank_n sw_n2 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn2b tank_n sw_n2 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn2c tank_n sw_n2 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn2d tank_n sw_n2 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xsw2 sw_p2 b2 sw_n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xrp2 sw_p2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrn2 sw_n2 off2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xiv2p bar2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiv2n bar2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlv2 vmid bar2 off2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 3, eight units
xcp3a tank_p sw_p3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp3b tank_p sw_p3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp3c tank_p sw_p3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp3d tank_p sw_p3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp3e tank_p sw_p3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp3f tank_p sw_p3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp3g tank_p sw_p3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcp3h tank_p sw_p3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn3a tank_n sw_n3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn3b tank_n sw_n3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn3c tank_n sw_n3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn3d tank_n sw_n3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn3e tank_n sw_n3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn3f tank_n sw_n3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn3g tank_n sw_n3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xcn3h tank_n sw_n3 sky130_fd_pr__cap_mim_m3_1 w=5.36 l=5.36
xsw3 sw_p3 b3 sw_n3 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
xrp3 sw_p3 off3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xrn3 sw_n3 off3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xiv3p bar3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiv3n bar3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlv3 vmid bar3 off3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Varactor
* The gates are coupled through MIM and held at vss, because a pfet_01v8 gate at the
* tank's common mode would pass its capacitance minimum inside the control window.
* Fingers 0.42 um wide put the capacitance curve about 0.12 V lower than 5 um fingers do,
* so the gain keeps its sign down to vctl 0.4 V at -40 C. The couplers are larger than the
* schematic alone needs, because the drawn gate wiring (about 77 fF to vctl and 31 fF to vss
* a side) sits beside the varactor and narrows its span by about 5%.
xccp tank_p var_p sky130_fd_pr__cap_mim_m3_1 w=39.3 l=39.3 $ 3.1 pF, about three times the varactor at its largest
xccn tank_n var_n sky130_fd_pr__cap_mim_m3_1 w=39.3 l=39.3
xvp vctl var_p vctl vctl sky130_fd_pr__pfet_01v8 w=199.92 l=0.5 nf=476 ad=28.99 as=29.11 pd=337.96 ps=339.38 $ width sets K at Vp to 260 to 480 MHz/V over the corners
xvn vctl var_n vctl vctl sky130_fd_pr__pfet_01v8 w=199.92 l=0.5 nf=476 ad=28.99 as=29.11 pd=337.96 ps=339.38

* Gate bias
* 1 kohm keeps the gate network's time constant near 4 ns, so the gain doublet sits far above the
* loop's crossover. It lowers the bank's Q to about 20 to 55 at code 0.
xrvp var_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3
xrvn var_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3

* Fixed capacitance
* The drawn bank adds about 117 fF across the tank at code 0 (plate overlap beside the couplers
* and the bit wiring), so 16.86 um here gives the total that balanced code 0 at ss against
* code 15 at ff. Simulate the extracted bank, because the schematic alone reads that much low.
xcfix tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=16.86 l=16.86

.ends yc_bank
