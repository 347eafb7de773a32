* Preset hold with the pump attached and the detector disabled
.include ../spice/yc_pfd.spice
.include ../spice/yc_cp.spice
.include ../spice/yc_lpf.spice
.include ../spice/yc_preset.spice
.include ../spice/yc_bias.spice
.param vdd=1.8

* Power the block and its references
vsup vdd 0 {vdd}
xbias vdd 0 nbias pbias icp ipre yc_bias
xbias0 vdd 0 nbias0 pbias0 icp0 ipre0 yc_bias
xcpd0 icp0 icp0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive ref, and fb 1% slow
vref refp 0 pulse(0 {vdd} 2n 200p 200p 3.8n 8n)
rref refp ref 50
vfb fbp 0 pulse(0 {vdd} 2n 200p 200p 3.84n 8.08n)
rfb fbp fb 50

* Turn the preset on and hold the detector in reset
vpre prep 0 {vdd}
rpre prep preset 50
ven enp 0 0
ren enp en 50

* Wire the detector, pump, preset and filter
xpfd vdd 0 ref fb en up upb dn dnb yc_pfd
xcp vdd 0 dn dnb up upb vctl icp 0 0 0 0 yc_cp
xpre vdd 0 preset vctl vc1 ipre level_low level_high yc_preset
xlpf vctl vc1 vwell 0 yc_lpf

* Stand in for the varactor on the wells, with no tank running
* Without it R3 would carry no current and the pump's pulses would land on C2 alone.
cwell vwell 0 1.9p

* Repeat the preset and filter with no pump, as the reference level
xpre0 vdd 0 preset vp vp1 ipre0 level_low0 level_high0 yc_preset
xlpf0 vp vp1 vpwell 0 yc_lpf
cwell0 vpwell 0 1.9p

* At tt reltol 1e-4 with 400 ps between edges read 1.28 uV against 1.34 uV at reltol 3e-6 and 20 ps, in 40% of the time
.options reltol=1e-4
.tran 5p 400n 0 400p

* Measure the deviation from the preset level over 50 reference cycles
.meas tran vp_v avg v(vp) from=0 to=400n
.meas tran dev_max max par('v(vctl)-v(vp)') from=0 to=400n
.meas tran dev_min min par('v(vctl)-v(vp)') from=0 to=400n
.meas tran hold_error_mv param='1000*max(abs(dev_max),abs(dev_min))'
.meas tran up_max_v max v(up) from=0 to=400n
.meas tran dn_max_v max v(dn) from=0 to=400n

.end
