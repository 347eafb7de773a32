* yc_preset temperature-tracking control preset
.subckt yc_preset vdd vss en vctl vc1 ibias level_low level_high

* Current reference
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA unit for every mirror below
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA amplifier tail
xsink vp ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 50 uA, pulls the filter down from the top of the window
xfeed pref ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the sources out of triode at 1.71 V
xpsrc vrep pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the replica
xpoff fb pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA through the offset resistor

* Varactor threshold replica
* It runs at 31 nA/um, a sixteenth of the first cut's density, so that its Vsg falls 0.35 V from
* -40 to 125 C like the lock voltage with the running tank's swing on the varactor.
xrep vss vss vrep vrep sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.9 ps=349.8 $ varactor length and finger width, own well

* Follower amplifier
xinp o1 vrep tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair for a 0.6 to 1.05 V input
xinn d1 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld2 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv vp o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 40 uA at the load density, sources well over 100 uA
xcc o1 vp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ Miller compensation

* Offset trim
xoff fb vp vss sky130_fd_pr__res_high_po w=1.41 l=3 $ 1 kohm, 10 mV below the replica, centres the hold range near 0.9 V

* Gain comparator levels
* A fixed current through res_high_po above vp, so both levels follow the replica.
* They bracket the part of the lock span where the gain falls off above the varactor's edge.
xplevel level_high pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xrhigh level_high level_low vss sky130_fd_pr__res_high_po w=1.41 l=50.4 $ 12 kohm, level_high 0.22 V above vp
xrlow level_low vp vss sky130_fd_pr__res_high_po w=1.41 l=42 $ 10 kohm, level_low 0.1 V above vp

* Preset switches
* Two switches drive both ends of the filter resistor, so C1 never charges through it. The vctl
* switch only carries the oscillator's share of the node and is a third of the first cut's.
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn vctl en vp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ about 1 kohm with xswp
xswp vctl enb vp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ l=1 for the off leakage at ff, 125 C and 1.71 V, where l=0.5 leaked six times more with only 0.31 V of off drive
xsw1n vc1 en vp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries C1 at 125 C, where Vp is lowest
xsw1p vc1 enb vp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ carries C1 at -40 C, where Vp is near 1 V and the nfet is nearly off

.ends
