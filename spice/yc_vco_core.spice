* LC oscillator core
.subckt yc_vco_core vdd vss ctap tank_p tank_n pbias

* Tail source
* 6 mA at 120 x the 50 uA reference width, enough loop gain to start code 15 at ss and 125 C
xtail ctap pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=1 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.4

* Cross-coupled pair
* 0.3 um length to cut output conductance
xpos tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xneg tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

.ends yc_vco_core
