tb_window: window comparator thresholds and hysteresis
.include ../spice/yc_window.spice
.include ../spice/yc_bias.spice
.param vdd=1.8

* power the block and the bias separately
vdd vdd 0 {vdd}
vref vdd_ref 0 {vdd}

* bias with stand-ins for the pump and preset inputs
xbias vdd_ref 0 nbias pbias ibias_cp ibias_pre yc_bias
xcpin ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprein ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp vctl 0 to 1.8 V and back at 18 mV/us
vsweep sweep 0 pwl(0 0 2u 0 102u 1.8 104u 1.8 204u 0)
rsweep sweep vctl 1k

xdut vdd 0 vctl hi lo nbias yc_window

* load with the logic inputs
xchi hi 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xclo lo 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.tran 10n 204u 0 10n

* find the trip points
.meas tran th_lo_up_v find v(vctl) when v(lo)='vdd/2' fall=1
.meas tran th_hi_up_v find v(vctl) when v(hi)='vdd/2' rise=1
.meas tran th_hi_down_v find v(vctl) when v(hi)='vdd/2' fall=1
.meas tran th_lo_down_v find v(vctl) when v(lo)='vdd/2' rise=1 td=104u

* take the hysteresis
.meas tran hyst_lo_mv param='1000 * (th_lo_up_v - th_lo_down_v)'
.meas tran hyst_hi_mv param='1000 * (th_hi_up_v - th_hi_down_v)'

* average the supply current between the thresholds
.meas tran i_supply avg i(vdd) from=50u to=60u
.meas tran i_ua param='-1e6 * i_supply'

.end
