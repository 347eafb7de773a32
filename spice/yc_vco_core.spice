* LC oscillator core
.subckt yc_vco_core vdd vss ctap tank_p tank_n pbias

* Tail source
* 4 mA at 80 x the 50 uA reference width
xtail ctap pbias vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8

* Cross-coupled pair
* 0.3 um length to cut output conductance
xpos tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xneg tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

.ends yc_vco_core
