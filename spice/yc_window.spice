* yardclock window comparator on vctl
.subckt yc_window vdd vss vctl hi lo nbias

* divide the supply in 18 matched units
xr1 vdd s1 vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 kohm unit, 5 uA down the string
xr2 s1 s2 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr3 s2 s3 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr4 s3 s4 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr5 s4 thi vss sky130_fd_pr__res_high_po w=0.69 l=42
xr6 thi shi vss sky130_fd_pr__res_high_po w=0.69 l=42
xr7 shi s7 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr8 s7 s8 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr9 s8 s9 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr10 s9 s10 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr11 s10 s11 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr12 s11 slo vss sky130_fd_pr__res_high_po w=0.69 l=42
xr13 slo tlo vss sky130_fd_pr__res_high_po w=0.69 l=42
xr14 tlo s14 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr15 s14 s15 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr16 s15 s16 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr17 s16 s17 vss sky130_fd_pr__res_high_po w=0.69 l=42
xr18 s17 vss vss sky130_fd_pr__res_high_po w=0.69 l=42

* short one unit while asserted
* Each switch shorts the unit on the inner side of its tap, which pulls the tap 29 mV toward mid-window at 1.8 V.
xshi thi hib shi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1 kohm against a 20 kohm unit
xslo slo losw tlo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 kohm against a 20 kohm unit

* compare vctl with the hi tap
xhtail htail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xhin hd vctl htail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large area for offset
xhref ho thi htail vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhld hd hd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA a side, lvt keeps the pair saturated
xhlo ho hd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplify the hi decision
xhcs h2 ho vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load, balances 5 uA sink
xhsk h2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA

* drive hi and its switch
xhon1 hi h2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhop1 hi h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few fF of logic load
xhon2 hx h2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhop2 hx h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhon3 hib hx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhop3 hib hx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias the lo tail
xlbn lbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
xlbp lbias lbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, since pfet_01v8 needs 1.3 V at this density

* compare vctl with the lo tap
* The pair sits in its own n-well tied to the tail to keep headroom at 1.71 V.
xltail ltail lbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xlin ld vctl ltail ltail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ large area for offset
xlref lo1 tlo ltail ltail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlld ld ld vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA a side
xllo lo1 ld vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplify the lo decision
xlcs l2 lo1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load, balances 5 uA source
xlsr l2 lbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA

* drive lo and its switch
xlon1 lx l2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlop1 lx l2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlon2 lo lx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlop2 lo lx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few fF of logic load
xlon3 losw lx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlop3 losw lx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends yc_window
