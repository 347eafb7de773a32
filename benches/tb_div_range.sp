* CML and TSPC dividers over the oscillator's range at its smallest swing
.include ../spice/yc_div2_cml.spice
.include ../spice/yc_div2_tspc.spice
.include ../spice/yc_div8.spice
.include ../spice/yc_bias.spice

* Drive stated once for every corner, since benches share no results
* The oscillator's own figures are from the vco bench on the extracted bank at commit 7f711ef
* (signoff sim signoff/yardclock.toml vco --corner C --at temp=T, its vco_table.csv).
* Code 0 is read at vctl 0.4 V on its settled curve, the amplitude is single-ended.
*
*   corner  temp  code 0 at 0.4 V  code 15 at 1.4 V  smallest amplitude  its common mode
*   tt      -40   4.551 GHz        3.611 GHz         0.447 V             0.64 V
*   tt      125   4.406 GHz        3.581 GHz         0.457 V             0.80 V
*   ss      -40   4.419 GHz        3.448 GHz         0.320 V             0.72 V
*   ss      125   4.286 GHz        3.421 GHz         0.209 V             0.86 V
*   ff      -40   4.672 GHz        3.767 GHz         0.571 V             0.69 V
*   ff      125   4.522 GHz        3.732 GHz         0.650 V             0.91 V
*
* Every smallest amplitude is code 15 at 1.4 V. The top point is 1.1 times 4.672 GHz, and
* the amplitude is 0.209 V less 14%, at ss and 125 C's common mode.
.param vdd=1.8
.param amplitude=0.18
.param common=0.86
.param f1=3.4g f2=3.835g f3=4.27g f4=4.705g f5=5.14g

* 150 ohm a side is a little under half the coil's own 339 ohm across the tank at 4 GHz
* (tb_coil at tt, 1.214 nH at Q 11.1), because the bank and the varactor add loss.
.param rsource=150

* Feedback chain as the loop wires it, driven by a tank stand-in at fin
.subckt range_chain vdd_cml vdd_rest div2 div4 fin=4g
vinp srcp 0 sin({common} {amplitude} {fin})
vinn srcn 0 sin({common} {-amplitude} {fin})
rsrcp srcp inp {rsource}
rsrcn srcn inn {rsource}
xbias vdd_rest 0 nbias pbias icp ipre yc_bias
xcpd icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpred ipre ipre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcml vdd_cml 0 inp inn div2 nbias yc_div2_cml
xtspc vdd_rest 0 div2 div4 yc_div2_tspc
xdiv8 vdd_rest 0 div4 fb yc_div8
cw_nbias nbias 0 40f
cw_div2 div2 0 6f
cw_div4 div4 0 6f
cw_fb fb 0 10f
.ends

* Supplies, the CML stages on their own source
vcml vdd_cml 0 {vdd}
vrest vdd_rest 0 {vdd}

* One chain a frequency, 3.4 GHz to the top point
xc1 vdd_cml vdd_rest div2_1 div4_1 range_chain fin={f1}
xc2 vdd_cml vdd_rest div2_2 div4_2 range_chain fin={f2}
xc3 vdd_cml vdd_rest div2_3 div4_3 range_chain fin={f3}
xc4 vdd_cml vdd_rest div2_4 div4_4 range_chain fin={f4}
xc5 vdd_cml vdd_rest div2_5 div4_5 range_chain fin={f5}

* At tt and -40 C a 10 ps step moved every ratio by under 1e-4 from a 3 ps one, in half the time.
.tran 1p 29n 0 10p

* Ratios over 40 CML and 20 TSPC periods after 4 ns of start-up, 80 input cycles each
* One dropped or extra edge moves a ratio by at least 0.025, and a chain that stops leaves a measure empty.
.meas tran c1_first when v(div2_1)={vdd/2} rise=1 td=4n
.meas tran c1_last when v(div2_1)={vdd/2} rise=41 td=4n
.meas tran t1_first when v(div4_1)={vdd/2} rise=1 td=4n
.meas tran t1_last when v(div4_1)={vdd/2} rise=21 td=4n
.meas tran cml_ratio_1 param='(c1_last-c1_first)*f1/40'
.meas tran tspc_ratio_1 param='2*(t1_last-t1_first)/(c1_last-c1_first)'
.meas tran c2_first when v(div2_2)={vdd/2} rise=1 td=4n
.meas tran c2_last when v(div2_2)={vdd/2} rise=41 td=4n
.meas tran t2_first when v(div4_2)={vdd/2} rise=1 td=4n
.meas tran t2_last when v(div4_2)={vdd/2} rise=21 td=4n
.meas tran cml_ratio_2 param='(c2_last-c2_first)*f2/40'
.meas tran tspc_ratio_2 param='2*(t2_last-t2_first)/(c2_last-c2_first)'
.meas tran c3_first when v(div2_3)={vdd/2} rise=1 td=4n
.meas tran c3_last when v(div2_3)={vdd/2} rise=41 td=4n
.meas tran t3_first when v(div4_3)={vdd/2} rise=1 td=4n
.meas tran t3_last when v(div4_3)={vdd/2} rise=21 td=4n
.meas tran cml_ratio_3 param='(c3_last-c3_first)*f3/40'
.meas tran tspc_ratio_3 param='2*(t3_last-t3_first)/(c3_last-c3_first)'
.meas tran c4_first when v(div2_4)={vdd/2} rise=1 td=4n
.meas tran c4_last when v(div2_4)={vdd/2} rise=41 td=4n
.meas tran t4_first when v(div4_4)={vdd/2} rise=1 td=4n
.meas tran t4_last when v(div4_4)={vdd/2} rise=21 td=4n
.meas tran cml_ratio_4 param='(c4_last-c4_first)*f4/40'
.meas tran tspc_ratio_4 param='2*(t4_last-t4_first)/(c4_last-c4_first)'
.meas tran c5_first when v(div2_5)={vdd/2} rise=1 td=4n
.meas tran c5_last when v(div2_5)={vdd/2} rise=41 td=4n
.meas tran t5_first when v(div4_5)={vdd/2} rise=1 td=4n
.meas tran t5_last when v(div4_5)={vdd/2} rise=21 td=4n
.meas tran cml_ratio_5 param='(c5_last-c5_first)*f5/40'
.meas tran tspc_ratio_5 param='2*(t5_last-t5_first)/(c5_last-c5_first)'

* Keep the ratio furthest from two on either side
.meas tran cml_low param='min(min(min(min(cml_ratio_1,cml_ratio_2),cml_ratio_3),cml_ratio_4),cml_ratio_5)'
.meas tran cml_high param='max(max(max(max(cml_ratio_1,cml_ratio_2),cml_ratio_3),cml_ratio_4),cml_ratio_5)'
.meas tran cml_ratio param='2-cml_low > cml_high-2 ? cml_low : cml_high'
.meas tran tspc_low param='min(min(min(min(tspc_ratio_1,tspc_ratio_2),tspc_ratio_3),tspc_ratio_4),tspc_ratio_5)'
.meas tran tspc_high param='max(max(max(max(tspc_ratio_1,tspc_ratio_2),tspc_ratio_3),tspc_ratio_4),tspc_ratio_5)'
.meas tran tspc_ratio param='2-tspc_low > tspc_high-2 ? tspc_low : tspc_high'

* Duty of the CMOS output into the TSPC stage, from the 40th period
.meas tran d1_rise when v(div2_1)={vdd/2} rise=40 td=4n
.meas tran d1_fall when v(div2_1)={vdd/2} fall=40 td=4n
.meas tran duty_1 param='40*(d1_fall-d1_rise)/(c1_last-c1_first)'
.meas tran duty_1_pct param='100*(duty_1-floor(duty_1))'
.meas tran d2_rise when v(div2_2)={vdd/2} rise=40 td=4n
.meas tran d2_fall when v(div2_2)={vdd/2} fall=40 td=4n
.meas tran duty_2 param='40*(d2_fall-d2_rise)/(c2_last-c2_first)'
.meas tran duty_2_pct param='100*(duty_2-floor(duty_2))'
.meas tran d3_rise when v(div2_3)={vdd/2} rise=40 td=4n
.meas tran d3_fall when v(div2_3)={vdd/2} fall=40 td=4n
.meas tran duty_3 param='40*(d3_fall-d3_rise)/(c3_last-c3_first)'
.meas tran duty_3_pct param='100*(duty_3-floor(duty_3))'
.meas tran d4_rise when v(div2_4)={vdd/2} rise=40 td=4n
.meas tran d4_fall when v(div2_4)={vdd/2} fall=40 td=4n
.meas tran duty_4 param='40*(d4_fall-d4_rise)/(c4_last-c4_first)'
.meas tran duty_4_pct param='100*(duty_4-floor(duty_4))'
.meas tran d5_rise when v(div2_5)={vdd/2} rise=40 td=4n
.meas tran d5_fall when v(div2_5)={vdd/2} fall=40 td=4n
.meas tran duty_5 param='40*(d5_fall-d5_rise)/(c5_last-c5_first)'
.meas tran duty_5_pct param='100*(duty_5-floor(duty_5))'
.meas tran duty_error_pct param='max(max(max(max(abs(duty_1_pct-50),abs(duty_2_pct-50)),abs(duty_3_pct-50)),abs(duty_4_pct-50)),abs(duty_5_pct-50))'

* Swing at the divider's pins, lowest and highest frequency
.meas tran pins_low pp v(xc1.inp) from=4n to=29n
.meas tran pins_high pp v(xc5.inp) from=4n to=29n
.meas tran pin_amplitude_v param='min(pins_low,pins_high)/2'

* Mean current of one CML stage
.meas tran i_cml avg i(vcml) from=4n to=29n
.meas tran i_cml_ma param='-i_cml*1e3/5'

.end
