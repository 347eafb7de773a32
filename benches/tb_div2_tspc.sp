* yc_div2_tspc testbench
.include ../spice/yc_div2_tspc.spice
.include ../spice/yc_div8.spice

.param vdd=1.8
.param fin=2.5g

* Supplies, the divider on its own source
vdut vdd_dut 0 {vdd}
vload vdd_load 0 {vdd}

* 2.5 GHz clock behind 50 ohm, 100 ps edges
vclk src 0 pulse(0 {vdd} 0.1n 100p 100p {0.5/fin-100p} {1/fin})
rsrc src in 50

xdut vdd_dut 0 in out yc_div2_tspc

* Next stage
xload vdd_load 0 out fb yc_div8

.tran 1p 16n

* Frequencies over ten output periods after 6 ns of start-up
.meas tran out_first when v(out)={vdd/2} rise=1 td=6n
.meas tran out_last when v(out)={vdd/2} rise=11 td=6n
.meas tran in_first when v(in)={vdd/2} rise=1 td=6n
.meas tran in_last when v(in)={vdd/2} rise=21 td=6n
.meas tran f_out_ghz param='10e-9/(out_last-out_first)'
.meas tran ratio param='20/(in_last-in_first)/(10/(out_last-out_first))'

* Supply current over exactly ten output periods
.meas tran idd avg i(vdut) from=7n to=15n
.meas tran i_ma param='-idd*1e3'

.end
