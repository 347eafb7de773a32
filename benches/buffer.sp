buffer: output duty cycle of the CML buffer
.include ../spice/yc_outbuf.spice
.include ../spice/yc_bias.spice
.param vdd=1.8

* power the block and the bias separately
vdd vdd 0 {vdd}
vref vdd_ref 0 {vdd}

* bias with stand-ins for the pump and preset inputs
xbias vdd_ref 0 nbias pbias ibias_cp ibias_pre yc_bias
xcpin ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprein ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive 0.35 V each side around 0.7 V behind 50 ohm
vsp sp 0 sin(0.7 0.35 4e9 0 0 0)
vsn sn 0 sin(0.7 0.35 4e9 0 0 180)
rsp sp inp 50
rsn sn inn 50

xdut vdd 0 inp inn outp outn nbias yc_outbuf

* load with the pad driver input
cpadp outp 0 100f
cpadn outn 0 100f

* a 2 ps step read the duty within 0.005% of a 0.5 ps one at tt, sample 12 (the highest), in a third of the time
.tran 2p 12n 0 2p

* time outp - outn crossings over the last 12 whole cycles
.meas tran tr1 when v(outp)=v(outn) rise=1 td=8n
.meas tran tf1 when v(outp)=v(outn) fall=1 td=8n
.meas tran tr2 when v(outp)=v(outn) rise=13 td=8n
.meas tran tf2 when v(outp)=v(outn) fall=13 td=8n

* wrap the high time by one period when the first fall comes first
.meas tran period param='(tr2 - tr1) / 12'
.meas tran high param='(tf1 + tf2 - tr1 - tr2) / 2 + (tf1 < tr1 ? period : 0)'
.meas tran duty_pct param='100 * high / period'

.end
