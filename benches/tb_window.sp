tb_window: window and gain comparator thresholds over the supply range
.include ../spice/yc_window.spice
.include ../spice/yc_bias.spice
.param vdd=1.8 level_low=0.8 level_high=1.05

* Power the block and the bias
vdd vdd 0 {vdd}
vref vdd_ref 0 {vdd}

* Bias with stand-ins for the pump and preset inputs
xbias vdd_ref 0 nbias pbias ibias_cp ibias_pre yc_bias
xcpin ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprein ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Replica levels behind the preset's output resistance
vll llp 0 {level_low}
rll llp level_low 10k
vlh lhp 0 {level_high}
rlh lhp level_high 10k

* Ramp vctl 0.3 to 1.5 V and back at 18 mV/us
vsweep sweep 0 pwl(0 0.3 4u 0.3 70.67u 1.5 72.67u 1.5 139.33u 0.3)
rsweep sweep vctl 1k

xdut vdd 0 vctl hi lo nbias level_low level_high gain_low gain_high yc_window

* Load with the logic inputs
xchi hi 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xclo lo 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcgl gain_low 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcgh gain_high 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
set mv = _mv

* Run at both supply ends, then nominal
foreach supply 1.71 1.89 1.8
  alterparam vdd=$supply
  reset
  tran 10n 139.33u 0 10n
  let half = $supply / 2
  echo "tb_window: swept vctl at $supply V"

  * Find the trip points
  meas tran hi_up find v(vctl) when v(hi)=half rise=1
  meas tran hi_down find v(vctl) when v(hi)=half fall=1
  meas tran lo_down find v(vctl) when v(lo)=half rise=1 td=72u
  meas tran lo_up find v(vctl) when v(lo)=half fall=1
  meas tran gl_up find v(vctl) when v(gain_low)=half rise=1
  meas tran gl_down find v(vctl) when v(gain_low)=half fall=1
  meas tran gh_up find v(vctl) when v(gain_high)=half rise=1
  meas tran gh_down find v(vctl) when v(gain_high)=half fall=1
  meas tran level_low_v avg v(level_low) from=4u to=139u
  meas tran level_high_v avg v(level_high) from=4u to=139u

  * Report thresholds, hysteresis and offsets
  let hyst_hi = 1000 * (hi_up - hi_down)
  let hyst_lo = 1000 * (lo_up - lo_down)
  let offset_low = 1000 * ((gl_up + gl_down) / 2 - level_low_v)
  let offset_high = 1000 * ((gh_up + gh_down) / 2 - level_high_v)
  echo "th_hi_v = $&hi_up"
  echo "th_lo_v = $&lo_down"
  echo "hyst_hi$mv = $&hyst_hi"
  echo "hyst_lo$mv = $&hyst_lo"
  echo "gain_offset$mv = $&offset_low"
  echo "gain_offset$mv = $&offset_high"
  echo "tb_window: hi releases at $&hi_down V, lo at $&lo_up V"
end

* Take the supply current at nominal between the thresholds
meas tran i_supply avg i(vdd) from=30u to=40u
let i_ua = -1e6 * i_supply
echo "i_ua = $&i_ua"
.endc

.end
