* yc_bias beta multiplier and pump reference
.subckt yc_bias vdd vss nbias pbias ibias_cp ibias_pre

* Beta multiplier core
xcore1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ shared nbias diode, 50 uA
xcore2 pbias nbias src vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ K = 4 against xcore1
xcore3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shared pbias diode, 50 uA
xcore4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with xcore3
xrs src vss vss sky130_fd_pr__res_high_po w=1.41 l=8.95 $ sets 50 uA at tt

* Start-up
xsu1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA; l=20 has a negative Pclm at ss and -40 C
xsu2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xsu1 once nbias is up
xsu3 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down until nbias is up

* Bias decoupling
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF against consumer kickback
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, holds Vsg across supply steps

* Reference voltage
xref1 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA from pbias
xref2 vref vref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ density with the least drift over corners

* V/R amplifier
xota1 ota_d vtop tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair for a 0.76 V common mode
xota2 gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota3 ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota4 gate ota_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA tail
xcc gate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole of the V/R loop

* V/R branch and pump reference output
xvr1 vtop gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 22 uA, lvt for headroom at 1.71 V
xvr2 ibias_cp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ 4 of 10 fingers, 8.8 uA

* Add a rising share to the pump reference
* The beta multiplier's current times a res_high_po rises 1.7 times from -40 to 125 C, so this share lifts Icp*R
* by about 1.35 times over the ramp, against the fall of K with temperature at a fixed place relative to Vp.
xptat ibias_cp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=1 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 $ 11.2 uA at tt and 27 C
xrref1 vtop r1 vss sky130_fd_pr__res_high_po w=1.41 l=35.65 $ four segments of the filter resistor
xrref2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=35.65
xrref3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=35.65
xrref4 r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=35.65

* Preset current
xvr3 ibias_pre gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ twice the length of xvr2, so 10 uA

.ends
