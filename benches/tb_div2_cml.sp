* yc_div2_cml testbench
.include ../spice/yc_div2_cml.spice
.include ../spice/yc_div2_tspc.spice
.include ../spice/yc_bias.spice

.param vdd=1.8
.param fin=4g
.param amplitude=0.35
.param common=0.7

* Supplies, the divider on its own source
vdut vdd_dut 0 {vdd}
vload vdd_load 0 {vdd}

* Tank stand-in, 0.35 V each side at 0.7 V behind 50 ohm
vinp srcp 0 sin({common} {amplitude} {fin})
vinn srcn 0 sin({common} {-amplitude} {fin})
rsrcp srcp inp 50
rsrcn srcn inn 50

* Shared bias, its pump and preset outputs into diode loads
xbias vdd_load 0 nbias pbias icp ipre yc_bias
xcpd icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpred ipre ipre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut vdd_dut 0 inp inn out nbias yc_div2_cml

* Next stage
xload vdd_load 0 out half yc_div2_tspc

.tran 1p 13n

* Frequencies over ten output periods after 6 ns of start-up
.meas tran out_first when v(out)={vdd/2} rise=1 td=6n
.meas tran out_last when v(out)={vdd/2} rise=11 td=6n
.meas tran in_first when v(inp)={common} rise=1 td=6n
.meas tran in_last when v(inp)={common} rise=21 td=6n
.meas tran f_out_ghz param='10e-9/(out_last-out_first)'
.meas tran ratio param='20/(in_last-in_first)/(10/(out_last-out_first))'

* Duty from the last measured cycle
.meas tran fall_first when v(out)={vdd/2} fall=10 td=6n
.meas tran fall_next when v(out)={vdd/2} fall=11 td=6n
.meas tran rise_last when v(out)={vdd/2} rise=10 td=6n
.meas tran duty_pct param='100*((fall_first > rise_last ? fall_first : fall_next) - rise_last)*10/(out_last-out_first)'

* Supply current over ten output periods
.meas tran idd avg i(vdut) from=6.5n to=11.5n
.meas tran i_ma param='-idd*1e3'

* Load on inp, from the fundamental of its voltage and current
.meas tran vsin integ par('v(inp)*sin(6.283185307*fin*time)') from=6.5n to=11.5n
.meas tran vcos integ par('v(inp)*cos(6.283185307*fin*time)') from=6.5n to=11.5n
.meas tran isin integ par('-i(vinp)*sin(6.283185307*fin*time)') from=6.5n to=11.5n
.meas tran icos integ par('-i(vinp)*cos(6.283185307*fin*time)') from=6.5n to=11.5n
.meas tran cin_ff param='1e15*(icos*vsin-isin*vcos)/(vsin*vsin+vcos*vcos)/(6.283185307*fin)'

.end
