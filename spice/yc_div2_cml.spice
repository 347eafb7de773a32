* CML divide-by-two
.subckt yc_div2_cml vdd vss inp inn out nbias

* Couple the tank into the clock gates
* 100 fF keeps the series load near 10 fF on each tank node
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Bias the clock gates near 1.2 V
* 89 kohm divider draws about 20 uA
xrtop vdd gbias vss sky130_fd_pr__res_high_po w=0.35 l=29
xrbot gbias vss vss sky130_fd_pr__res_high_po w=0.35 l=59
xcbias gbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 20 kohm with 100 fF puts the coupling corner near 80 MHz
xrgp gbias gp vss sky130_fd_pr__res_high_po w=0.35 l=19.3
xrgn gbias gn vss sky130_fd_pr__res_high_po w=0.35 l=19.3

* Master latch, tracks while inp is high
* 1.5 kohm loads give 0.6 V swing at 400 uA
xrm1 vdd mp vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xrm2 vdd mn vss sky130_fd_pr__res_high_po w=1.41 l=5.3
* Data pair steers the tail on the other latch's swing
xm1 mn sn mtrack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2 mp sp mtrack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* Hold pair is wider than the data pair so that the balanced state cannot persist.
* With a narrower hold pair the divider stayed balanced from a symmetric start at ss and 3.4 GHz.
xm3 mp mn mhold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm4 mn mp mhold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* Clock pair switches the full tail on 0.25 V of drive
xm5 mtrack gp mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm6 mhold gn mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 400 uA tail, eight times the 50 uA reference
xm7 mtail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Slave latch, tracks while inn is high
* Slave outputs return crossed to the master data pair
xrs1 vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xrs2 vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xs1 sn mp strack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs2 sp mn strack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs3 sp sn shold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xs4 sn sp shold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xs5 strack gn stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs6 shold gp stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs7 stail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Convert to CMOS
* Couple from sn, so that the two inverters keep the polarity of out
* Self-biased inverter sits at its own threshold, so the coupled swing centres on it
xcc sn ci sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrfb mid ci vss sky130_fd_pr__res_high_po w=0.35 l=39
* 1.75 mS and 110 uA at threshold
xn1 mid ci vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp1 mid ci vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Second inverter takes the TSPC stage's load off the self-biased one
* One inverter alone gave only 0.41 to 1.06 V into the TSPC stage at ss and -40 C with 5.14 GHz in.
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* 2.5 times the nfet centres the duty at ss and -40 C, where mid swings least
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

.ends
