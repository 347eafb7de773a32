* Centre-tapped tank coil
.subckt yc_coil tank_p tank_n ctap vss

* Half windings, coupled
* 1.2 nH differential from 2 x 0.375 nH at k = 0.6
lp tank_p wind_p 0.375n
ln wind_n tank_n 0.375n
kwind lp ln 0.6

* Winding loss
* Q of 12 at -40 C and 10 at 125 C at 4 GHz
rp wind_p ctap 1.343 tc1=1.121e-3
rn ctap wind_n 1.343 tc1=1.121e-3

* Oxide capacitance
cp tank_p vss 30f
cn tank_n vss 30f
cc ctap vss 15f

.ends yc_coil
