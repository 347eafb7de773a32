* yardclock CML output buffer
.subckt yc_outbuf vdd vss inp inn outp outn nbias

* couple from the tank
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, about 20 fF left on the tank
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* bias the pair gates
xrb1 vdd vb vss sky130_fd_pr__res_high_po w=0.69 l=50 $ 22 uA, vb at 0.71 vdd
xrb2 vb vss vss sky130_fd_pr__res_high_po w=0.69 l=125
xrgp vb gp vss sky130_fd_pr__res_high_po w=0.69 l=40 $ 19 kohm, high-pass near 60 MHz
xrgn vb gn vss sky130_fd_pr__res_high_po w=0.69 l=40

* steer the tail current
xm1 outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ switches fully on 0.5 V differential
xm2 outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* load the outputs
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ 200 ohm, 600 mV at full switching
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.3

* sink the tail current
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ 3 mA, 60 times the reference
.ends yc_outbuf
