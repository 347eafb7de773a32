tb_outbuf: CML output buffer driven from a 4 GHz differential source
.include ../spice/yc_outbuf.spice
.include ../spice/yc_bias.spice
.param vdd=1.8 amp=0.35 cm=0.7 freq=4e9

* power the block and the bias separately
vdd vdd 0 {vdd}
vref vdd_ref 0 {vdd}

* bias with stand-ins for the pump and preset inputs
xbias vdd_ref 0 nbias pbias ibias_cp ibias_pre yc_bias
xcpin ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprein ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive from a tank stand-in behind 50 ohm
vsp sp 0 dc {cm} ac 0.5 sin({cm} {amp} {freq} 0 0 0)
vsn sn 0 dc {cm} ac 0.5 180 sin({cm} {amp} {freq} 0 0 180)
rsp sp inp 50
rsn sn inn 50

xdut vdd 0 inp inn outp outn nbias yc_outbuf

* load with the pad driver input
cpadp outp 0 100f
cpadn outn 0 100f

.control
set num_threads=1
tran 0.5p 12n 0 0.5p

* measure over the last 16 cycles
meas tran vmax max v(outp) from=8n to=12n
meas tran vmin min v(outp) from=8n to=12n
meas tran iavg avg i(vdd) from=8n to=12n

* time the differential crossings
let diff = v(outp) - v(outn)
meas tran tr1 when diff=0 rise=1 td=8n
meas tran tf1 when diff=0 fall=1 td=8n
meas tran tr2 when diff=0 rise=13 td=8n
meas tran tf2 when diff=0 fall=13 td=8n
let period = (tr2 - tr1) / 12
let high = (tf1 + tf2 - tr1 - tr2) / 2
if high < 0
  let high = high + period
end

* time the outp rise from 20 to 80 percent
let lev20 = vmin + 0.2 * (vmax - vmin)
let lev80 = vmin + 0.8 * (vmax - vmin)
meas tran t20 when v(outp)=$&lev20 rise=1 td=8n
meas tran t80 when v(outp)=$&lev80 rise=1 td=t20
let swing_mv = 1000 * (vmax - vmin)
let duty_pct = 100 * high / period
let rise_ps = 1e12 * (t80 - t20)
let i_ma = -1000 * iavg
let f_ghz = 1e-9 / period
echo "swing_mv = $&swing_mv"
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "i_ma = $&i_ma"
echo "f_ghz = $&f_ghz"

* measure the load on each tank node
ac lin 1 4e9 4e9
let cin_ff = 1e15 * imag(-i(vsp) / v(inp)) / (2 * pi * 4e9)
echo "cin_ff = $&cin_ff"
.endc
.end
