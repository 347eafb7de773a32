* yc_preset into the loop filter
.include ../spice/yc_bias.spice
.include ../spice/yc_preset.spice
.include ../spice/yc_lpf.spice
.param vdd=1.8

* Supply
vsup vdd 0 {vdd}

* Bias and preset under test
xbias vdd 0 nbias pbias icp ipre yc_bias
xcpd icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut vdd 0 en vctl vc1 ipre level_low level_high yc_preset
xlpf vctl vc1 vwell 0 yc_lpf
xosc vwell 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, the varactor on the wells' port as in yc_pll

* Enable from the sequencer, released at 5 us
ven enp 0 pulse(0 {vdd} 1u 200p 200p 4u 20u)
ren enp en 50

* Filter discharge until the enable edge
vdis disp 0 pulse({vdd} 0 1u 200p 200p 10u 20u)
rdis disp dis 50
xdis vctl dis 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Leakage copies, held off with vctl and C1 forced together
xbias04 vdd 0 nbias04 pbias04 icp04 ipre04 yc_bias
xcpd04 icp04 icp04 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff04 vdd 0 enoff vctl04 vctl04 ipre04 low04 high04 yc_preset
vctl04 vctl04 0 0.4
xbias14 vdd 0 nbias14 pbias14 icp14 ipre14 yc_bias
xcpd14 icp14 icp14 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff14 vdd 0 enoff vctl14 vctl14 ipre14 low14 high14 yc_preset
vctl14 vctl14 0 1.4
venoff enoffp 0 0
renoff enoffp enoff 50

* At tt a 5 ns step read the settling within 3.3 ns of a 2 ns one, and the leakage within 0.01%
.tran 1n 7u 0 5n

.control
run

* Final value with the switch on, and the levels about it
meas tran vctl_end avg v(vctl) from=4.5u to=5u
meas tran low_end avg v(level_low) from=4.5u to=5u
meas tran high_end avg v(level_high) from=4.5u to=5u
let vp_v = vctl_end
let level_low_offset_v = low_end - vctl_end
let level_high_offset_v = high_end - vctl_end

* Settling of vctl and C1 to 1 mV after the enable edge; an overshoot time of 0 means none
let band_low = vctl_end - 1m
let band_high = vctl_end + 1m
meas tran t_enable when v(en)=0.9 rise=1
meas tran t_low when v(vctl)=band_low cross=last from=1u to=4.9u
let t_settled = t_low
meas tran peak max v(vctl) from=1u to=4.9u
if peak > band_high
  meas tran t_high when v(vctl)=band_high cross=last from=1u to=4.9u
  if t_high > t_settled
    let t_settled = t_high
  end
else
  let t_high = 0
  print t_high
end
meas tran t_c1_low when v(vc1)=band_low cross=last from=1u to=4.9u
if t_c1_low > t_settled
  let t_settled = t_c1_low
end
meas tran c1_peak max v(vc1) from=1u to=4.9u
if c1_peak > band_high
  meas tran t_c1_high when v(vc1)=band_high cross=last from=1u to=4.9u
  if t_c1_high > t_settled
    let t_settled = t_c1_high
  end
else
  let t_c1_high = 0
  print t_c1_high
end
let settle_ns = (t_settled - t_enable) * 1e9

* Step left on vctl by the release, once C1 and vctl share it
meas tran vctl_held avg v(vctl) from=6.5u to=7u
let release_mv = (vctl_held - vctl_end) * 1e3

* Leakage at the window ends
meas tran i04 avg i(vctl04) from=6.5u to=7u
meas tran i14 avg i(vctl14) from=6.5u to=7u
let leak_04_na = abs(i04) * 1e9
let leak_14_na = abs(i14) * 1e9

echo "preset bench done"
print vp_v level_low_offset_v level_high_offset_v settle_ns release_mv leak_04_na leak_14_na
.endc

.end
