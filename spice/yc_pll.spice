* yardclock loop level

.subckt yc_pll vdd vss ref_in pump_en preset b0 b1 b2 b3 t0 t1 t2 t3 clk_p clk_n fb hi lo gain_low gain_high

* bias
xbias vdd vss nbias pbias ibias_cp ibias_pre yc_bias

* detector and pump
* The oscillator gain is negative, so the detector's up drives the pump's dn.
xpfd vdd vss ref_in fb pump_en up upb dn dnb yc_pfd
xcp vdd vss dn dnb up upb vctl ibias_cp t0 t1 t2 t3 yc_cp

* filter and preset
xlpf vctl vc1 vwell vss yc_lpf
xpreset vdd vss preset vctl vc1 ibias_pre level_low level_high yc_preset

* oscillator with coil and bank
xvco vdd vss vwell b0 b1 b2 b3 pbias tank_p tank_n yc_vco

* feedback divider, 32 in all
xdiv2 vdd vss tank_p tank_n div2 nbias yc_div2_cml
xdiv4 vdd vss div2 div4 yc_div2_tspc
xdiv32 vdd vss div4 fb yc_div8

* output buffer, window and gain comparators
xbuf vdd vss tank_p tank_n clk_p clk_n nbias yc_outbuf
xwindow vdd vss vctl hi lo nbias level_low level_high gain_low gain_high yc_window

* estimated wire loads
cw_vctl vctl vss 25f
cw_vc1 vc1 vss 15f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_div2 div2 vss 6f
cw_div4 div4 vss 6f
cw_fb fb vss 10f
cw_ref ref_in vss 10f
cw_nbias nbias vss 40f
cw_pbias pbias vss 20f
cw_icp ibias_cp vss 15f
cw_ipre ibias_pre vss 15f
cw_level_low level_low vss 20f
cw_level_high level_high vss 20f

.ends yc_pll
