* yc_cp up and down currents against the output voltage
.include ../spice/yc_cp.spice
.include ../spice/yc_lpf.spice
.include ../spice/yc_bias.spice
.param vdd=1.8

* Power the pumps
vsup vdd 0 {vdd}

* Hold up on in the first pump
xbias1 vdd 0 nbias1 pbias1 icp1 ipre1 yc_bias
xpre1 ipre1 ipre1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vup1 up1 0 {vdd}
vdn1 dn1 0 0
xcp1 vdd 0 up1 dn1 dn1 up1 o1 icp1 0 0 0 0 yc_cp
vam1 out o1 0
xlpf vctl 0 yc_lpf
vam0 out vctl 0

* Hold dn on in the second pump
xbias2 vdd 0 nbias2 pbias2 icp2 ipre2 yc_bias
xpre2 ipre2 ipre2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vup2 up2 0 0
vdn2 dn2 0 {vdd}
xcp2 vdd 0 up2 dn2 dn2 up2 o2 icp2 0 0 0 0 yc_cp
vam2 out o2 0

* Sweep the output over the window
vout out 0 0.9

.dc vout 0.45 1.35 0.45

* Report the currents and their mismatch
.meas dc i_up_045 find i(vam1) at=0.45
.meas dc i_dn_045 find i(vam2) at=0.45
.meas dc i_up_090 find i(vam1) at=0.9
.meas dc i_dn_090 find i(vam2) at=0.9
.meas dc i_up_135 find i(vam1) at=1.35
.meas dc i_dn_135 find i(vam2) at=1.35
.meas dc i_up_045_ua param='-i_up_045*1e6'
.meas dc i_dn_045_ua param='i_dn_045*1e6'
.meas dc mismatch_045_pct param='200*(-i_up_045-i_dn_045)/(-i_up_045+i_dn_045)'
.meas dc i_up_090_ua param='-i_up_090*1e6'
.meas dc i_dn_090_ua param='i_dn_090*1e6'
.meas dc mismatch_090_pct param='200*(-i_up_090-i_dn_090)/(-i_up_090+i_dn_090)'
.meas dc i_up_135_ua param='-i_up_135*1e6'
.meas dc i_dn_135_ua param='i_dn_135*1e6'
.meas dc mismatch_135_pct param='200*(-i_up_135-i_dn_135)/(-i_up_135+i_dn_135)'

.end
