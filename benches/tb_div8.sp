* yc_div8 testbench
.include ../spice/yc_div8.spice

.param vdd=1.8
.param fin=1g

* Supplies, the divider on its own source
vdut vdd_dut 0 {vdd}
vload vdd_load 0 {vdd}

* 1 GHz clock behind 50 ohm
vclk src 0 pulse(0 {vdd} 0.2n 100p 100p {0.5/fin-100p} {1/fin})
rsrc src in 50

xdut vdd_dut 0 in out yc_div8

* Detector input gate stand-in, about 5 fF
xln fb_load out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp fb_load out vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 2p 60n

* Frequencies over four output periods after 20 ns of start-up
.meas tran out_first when v(out)={vdd/2} rise=1 td=20n
.meas tran out_last when v(out)={vdd/2} rise=5 td=20n
.meas tran in_first when v(in)={vdd/2} rise=1 td=20n
.meas tran in_last when v(in)={vdd/2} rise=33 td=20n
.meas tran f_out_mhz param='4e-6/(out_last-out_first)'
.meas tran ratio param='32/(in_last-in_first)/(4/(out_last-out_first))'

* Output rise, 10 to 90 percent
.meas tran rise_time trig v(out) val={0.1*vdd} rise=2 td=20n targ v(out) val={0.9*vdd} rise=2 td=20n
.meas tran rise_ps param='rise_time*1e12'

* Supply current over exactly four output periods
.meas tran idd avg i(vdut) from=24n to=56n
.meas tran i_ma param='-idd*1e3'

.end
