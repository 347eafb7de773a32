* yc_window control window and gain comparators
.subckt yc_window vdd vss vctl hi lo nbias level_low level_high gain_low gain_high

* Bias the start-up bleed
xrfn rfp nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xrfp rfp rfp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bandgap reference
* A Vgs copied from the beta multiplier moves with the resistor corner and the core's supply sensitivity, by up to
* 90 mV on hi where process and passives cross, so the taps follow a pnp bandgap, which depends on resistor ratios only.
* The bleed keeps vbg off zero at power-up and adds no error, since it enters above both legs.
xbleed vbg rfp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7.5 uA, enough to lift vbg over the divider to a pnp turn-on, under half of the 20 uA drawn
xbra vbg bga vss sky130_fd_pr__res_high_po w=0.69 l=200 $ 104 kohm, 5.7 uA a leg
xbrb vbg bgb vss sky130_fd_pr__res_high_po w=0.69 l=200
xbrp bgb bgc vss sky130_fd_pr__res_high_po w=0.69 l=31 $ sets the PTAT share, hi flat from -40 to 125 C within about 10 mV
xbq1 vss vss bga sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2a vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 24 times xbq1, so the amplifier's offset reaches vbg only 7.6 times
xbq2b vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2c vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2d vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2e vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2f vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2g vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2h vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2i vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2j vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2k vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2l vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2m vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2n vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2o vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2p vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2q vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2r vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2s vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2t vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2u vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2v vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2w vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40
xbq2x vss vss bgc sky130_fd_pr__pnp_05v5_W3p40L3p40

* Hold both legs at one voltage
xbo1 bod bgb botail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt pair for a 0.5 to 0.85 V common mode, large for offset
xbo2 bgate bga botail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbo3 bod bod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for offset
xbo4 bgate bod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbo5 botail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xbdrv vbg bgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 12.5 uA past the bleed, near the density of xbo3, so the amplifier sits near zero offset
xbcc bgate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, dominant pole

* Divide vbg into vref
* Units as in the string below. 17.5 of 28.5 units put vref near 0.76 V and hi near 1.3 V.
xdt1 d1 vbg vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt2 d2 d1 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt3 d3 d2 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt4 d4 d3 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt5 d5 d4 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt6 d6 d5 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt7 d7 d6 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt8 d8 d7 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt9 d9 d8 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt10 d10 d9 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdt11 vref d10 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb1 e1 vref vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb2 e2 e1 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb3 e3 e2 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb4 e4 e3 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb5 e5 e4 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb6 e6 e5 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb7 e7 e6 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb8 e8 e7 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb9 e9 e8 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb10 e10 e9 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb11 e11 e10 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb12 e12 e11 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb13 e13 e12 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb14 e14 e13 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb15 e15 e14 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb16 e16 e15 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb17 e17 e16 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb18a vss e17 vss sky130_fd_pr__res_high_po w=0.69 l=10
xdb18b vss e17 vss sky130_fd_pr__res_high_po w=0.69 l=10

* Regulate the string tap to vref
xota1 ota_d tref otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair for a 0.76 V common mode
xota2 sgate vref otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota3 ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota4 sgate ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota5 otail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA
xsdrv thi sgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 7.6 uA at 0.4 V drop, lvt for 1.71 V

* Compensate across the driver
* The string makes thi a second high-impedance node, and with a plain capacitor on sgate the loop rang for microseconds after each hysteresis switch.
* A Miller capacitor splits the poles, and its series resistor moves the zero out of the right half-plane.
xocc sgate cz sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xorz cz thi vss sky130_fd_pr__res_high_po w=0.69 l=80 $ 38 kohm, since 19 kohm still rang at ff and 125 C

* Divide vref into the thresholds
* Units are w 0.69 um, l 10 um (5.2 kohm). Taps sit at 12.5, 19 and 32.5 units, so lo is 0.658 and hi 1.71 times vref.
* Each half unit is two units in parallel because a shorter resistor does not scale with its length.
xs1 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=10
xs2 s2 s1 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs3 s3 s2 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs4 s4 s3 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs5 s5 s4 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs6 s6 s5 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs7 s7 s6 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs8 s8 s7 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs9 s9 s8 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs10 s10 s9 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs11 s11 s10 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs12 s12 s11 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs13a tlo s12 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs13b tlo s12 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs14 s14 tlo vss sky130_fd_pr__res_high_po w=0.69 l=10
xs15 s15 s14 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs16 s16 s15 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs17 s17 s16 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs18 s18 s17 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs19 s19 s18 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs20a tref s19 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs20b tref s19 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs21 s21 tref vss sky130_fd_pr__res_high_po w=0.69 l=10
xs22 s22 s21 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs23 s23 s22 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs24 s24 s23 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs25 s25 s24 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs26 s26 s25 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs27 s27 s26 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs28 s28 s27 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs29 s29 s28 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs30 s30 s29 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs31 s31 s30 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs32 s32 s31 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs33 s33 s32 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs34a thi s33 vss sky130_fd_pr__res_high_po w=0.69 l=10
xs34b thi s33 vss sky130_fd_pr__res_high_po w=0.69 l=10

* Short a half unit while asserted
* Shorting below the regulated tap raises the string current, so lo releases about 13 mV higher. Shorting the top half unit lowers hi by about 20 mV.
xshi thi hib s33 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ under 10% of a half unit
xslo s19 losw tref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 10% of a half unit

* Compare vctl with the hi tap
xhtail htail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xhin hd vctl htail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large area for offset
xhref ho thi htail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhld hd hd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA a side, lvt keeps the pair saturated
xhlo ho hd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplify the hi decision
xhcs h2 ho vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load, balances 5 uA sink
xhsk h2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA

* Drive hi and its switch
xhon1 hi h2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhop1 hi h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few fF of logic load
xhon2 hx h2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhop2 hx h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhon3 hib hx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhop3 hib hx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias the lo tail
xlbn lbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xlbp lbias lbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, since pfet_01v8 needs 1.3 V at this density

* Compare vctl with the lo tap
* The pair sits in its own n-well tied to the tail to keep headroom at 1.71 V.
xltail ltail lbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xlin ld vctl ltail ltail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ large area for offset
xlref lo1 tlo ltail ltail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlld ld ld vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA a side
xllo lo1 ld vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplify the lo decision
xlcs l2 lo1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load, balances 5 uA source
xlsr l2 lbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA

* Drive lo and its switch
xlon1 lx l2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlop1 lx l2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlon2 lo lx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlop2 lo lx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few fF of logic load
xlon3 losw lx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlop3 losw lx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compare vctl with level_low
xgltail gltail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xglin gld vctl gltail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide lvt pair in weak inversion, so levels reach down to about 0.55 V
xglref glo level_low gltail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xglld gld gld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgllo glo gld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xglcs gl2 glo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xglsk gl2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xglon gain_low gl2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xglop gain_low gl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compare vctl with level_high
xghtail ghtail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xghin ghd vctl ghtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xghref gho level_high ghtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xghld ghd ghd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xghlo gho ghd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xghcs gh2 gho vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xghsk gh2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xghon gain_high gh2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xghop gain_high gh2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends yc_window
