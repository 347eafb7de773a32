* yc_cp current-steering charge pump
.subckt yc_cp vdd vss up upb dn dnb out ibias t0 t1 t2 t3

* Take the reference current
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=3 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76 $ 20 uA, 1.6 units wide

* Sink with eight fixed units
xsink ns ibias vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 8 x 12.5 uA, long for output resistance over 0.45 to 1.35 V

* Mirror one unit into the source diode
* The cascode holds xpleg's drain a fixed step below ibias. With its drain on pg the unit followed the supply,
* and the up/down match moved by 1% between 1.71 and 1.89 V at ff and 125 C.
* xpleg gives about 0.85 of a unit, and the replica amplifier's correction leg (xrc) draws the rest from pg.
xpleg plc ibias vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=3 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 0.85 unit, the correction leg supplies the rest
xplcas pg ibias plc vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ wide lvt, so xpleg keeps about 0.3 V at ss and 125 C
xpref pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ source unit, 12.5 uA

* Source with eight fixed units
xsrc ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=2 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22 $ 8 x 12.5 uA, w=36 a unit to stay saturated at 0.3 V

* Invert the trim bits
xtinv0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum size
xtinv0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinv3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtinv3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Switch the trim legs
* t3 weighs -8 steps of 12.5 uA, so its legs are on while t3 is low and the all-zero code gives 16 units.
* Each switch is 1 um (NMOS) or 2 um (PMOS) wide a unit, so every leg loses the same few mV.
xnt0m nt0 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit, 12.5 uA
xnt0s ns t0 nt0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt0m pt0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
xpt0s ps t0b pt0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt1m nt1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2 units, 25 uA
xnt1s ns t1 nt1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt1m pt1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74
xpt1s ps t1b pt1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt2m nt2 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=3 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 units, 50 uA
xnt2s ns t2 nt2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2m pt2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=2 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9
xpt2s ps t2b pt2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnt3m nt3 ibias vss vss sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 8 units, 100 uA
xnt3s ns t3b nt3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpt3m pt3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=2 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22
xpt3s ps t3 pt3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Drive the switches
* Each gate of a pair turns its switch off only after the other gate has turned its switch on, so the pair always
* makes before it breaks. Every gate swings rail to rail within the detector's shortest pulse.
xdrvup0 drvu_s up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two-high stack, balanced against the 3 um pull-down
xdrvup1 gu gud drvu_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvun0 gu up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch-on edge
xdrvun1 gu gud vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvubp0 drvub_s upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvubp1 gud gu drvub_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvubn0 gud upb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvubn1 gud gu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrvdn0 drvd_s dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack
xdrvdn1 gd gdd drvd_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvdp0 gd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch-on edge, as fast as the PMOS pair's
xdrvdp1 gd gdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrvdbn0 drvdb_s dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvdbn1 gdd gd drvdb_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvdbp0 gdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrvdbp1 gdd gd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Steer each current to out or to the dummy branch
xswup out gu ps vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 200 uA at 0.3 V overdrive
xswupd dummy gud ps vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xswdn out gd ns vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt keeps the gate drive at out 1.35 V
xswdnd dummy gdd ns vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Match the source to the sink at out
* The replica has its own unit source and sink, so a fault in the main mirrors still shows as mismatch. Its
* amplifier draws a correction current from pg until the replica's node sits at out. The correction enters
* through the low-impedance diode, and the 4 pF on rep keeps that loop's crossover well below the pole of pg.
xrsrc rps pg vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ one source unit
xrswp rep vss rps vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on, at the out switch's current density
xrswn rep vdd rns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsnk rns ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one sink unit
xrcap rep vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF

* Compare rep with out on both pairs
* Each pair's half whose current falls as rep rises above out feeds the diode ra, so the correction falls and the
* source weakens. The NMOS pair covers the top of the window and the PMOS pair the bottom.
xratn ran ibias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=3 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2.5 uA tail
xran1 vdd rep ran vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
xran2 rnb out ran vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xran3 rnb rnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xran4 ra rnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xratp rap pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 nf=1 ad=2.088 as=2.088 pd=15.78 ps=15.78 $ 2.5 uA tail
xrap1 ra rep rap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrap2 vss out rap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrad ra ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc pg ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 correction into pg

* Hold the dummy branch at out
* Two five-transistor amplifiers in parallel cover 0.45 to 1.35 V, the NMOS pair at the top and the PMOS pair at the bottom.
* Every mV between dummy and out leaves about 0.37 fC a cycle on the filter, so the tails run at 150 uA and the
* loads are wide enough that their diodes sit near the window ends. Narrow loads left dummy 25 mV off at 0.45 V.
xbtn bn ibias vss vss sky130_fd_pr__nfet_01v8 w=96 l=3 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ twelve units, 150 uA tail
xbn1 bnd out bn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt pair, on above 0.65 V
xbn2 dummy dummy bn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbn3 bnd bnd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ wide lvt load, diode near 1.35 V
xbn4 dummy bnd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xbtp bp pg vdd vdd sky130_fd_pr__pfet_01v8 w=432 l=2 nf=24 ad=62.64 as=67.86 pd=438.96 ps=475.54 $ twelve units, 150 uA tail
xbp1 bpd out bp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt pair, on below 1.2 V
xbp2 dummy dummy bp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbp3 bpd bpd vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ wide lvt load, diode near 0.45 V
xbp4 dummy bpd vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF carries the pulse currents, the buffer restores the level

.ends yc_cp
