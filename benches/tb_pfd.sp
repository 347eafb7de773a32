* yc_pfd pulse widths into the charge pump
.include ../spice/yc_pfd.spice
.include ../spice/yc_cp.spice
.include ../spice/yc_lpf.spice
.include ../spice/yc_bias.spice
.param vdd=1.8 skew=200p

* Power the detectors
vsup vdd 0 {vdd}

* Drive ref, fb late by skew, and a second fb in phase
vref refp 0 pulse(0 {vdd} 2n 200p 200p 3.8n 8n)
rref refp ref 50
vfb fbp 0 pulse(0 {vdd} {2n+skew} 200p 200p 3.8n 8n)
rfb fbp fb 50
vfb0 fb0p 0 pulse(0 {vdd} 2n 200p 200p 3.8n 8n)
rfb0 fb0p fb0 50

* Release en after two reference cycles
ven enp 0 pwl(0 0 17n 0 17.2n {vdd})
ren enp en 50

* Load the detector with a pump and filter wired as in the loop
xbias1 vdd 0 nbias1 pbias1 icp1 ipre1 yc_bias
xpre1 ipre1 ipre1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd1 vdd 0 ref fb en up1 upb1 dn1 dnb1 yc_pfd
xcp1 vdd 0 dn1 dnb1 up1 upb1 vctl1 icp1 0 0 0 0 yc_cp
xlpf1 vctl1 vc1_1 vwell1 0 yc_lpf $ wells open, since only the detector's pulse widths are read here

* Repeat with the inputs in phase
xbias2 vdd 0 nbias2 pbias2 icp2 ipre2 yc_bias
xpre2 ipre2 ipre2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd2 vdd 0 ref fb0 en up2 upb2 dn2 dnb2 yc_pfd
xcp2 vdd 0 dn2 dnb2 up2 upb2 vctl2 icp2 0 0 0 0 yc_cp
xlpf2 vctl2 vc1_2 vwell2 0 yc_lpf

.ic v(vctl1)=0.9 v(vc1_1)=0.9 v(vctl2)=0.9 v(vc1_2)=0.9
.tran 2p 52n

* Check the outputs stay low while en is low
.meas tran held_up_v max v(up1) from=3n to=16n
.meas tran held_dn_v max v(dn1) from=3n to=16n

* Measure the widths in the fourth enabled cycle
.meas tran up_w trig v(up1) val={vdd/2} rise=1 td=40n targ v(up1) val={vdd/2} fall=1 td=40n
.meas tran dn_w trig v(dn1) val={vdd/2} rise=1 td=40n targ v(dn1) val={vdd/2} fall=1 td=40n
.meas tran reset_w trig v(xpfd1.rstd) val={vdd/2} fall=1 td=40n targ v(xpfd1.rstd) val={vdd/2} rise=1 td=40n
.meas tran up_width_ps param='up_w*1e12'
.meas tran dn_width_ps param='dn_w*1e12'
.meas tran reset_ps param='reset_w*1e12'
.meas tran lead_ps param='(up_w-dn_w)*1e12'

* Measure the widths and skew with the inputs in phase
.meas tran up0_w trig v(up2) val={vdd/2} rise=1 td=40n targ v(up2) val={vdd/2} fall=1 td=40n
.meas tran dn0_w trig v(dn2) val={vdd/2} rise=1 td=40n targ v(dn2) val={vdd/2} fall=1 td=40n
.meas tran up0_rise trig v(ref) val={vdd/2} rise=1 td=40n targ v(up2) val={vdd/2} rise=1 td=40n
.meas tran dn0_rise trig v(fb0) val={vdd/2} rise=1 td=40n targ v(dn2) val={vdd/2} rise=1 td=40n
.meas tran inphase_up_ps param='up0_w*1e12'
.meas tran inphase_dn_ps param='dn0_w*1e12'
.meas tran skew_ps param='(up0_rise-dn0_rise)*1e12'
.meas tran width_skew_ps param='(up0_w-dn0_w)*1e12'

.end
