* Oscillator level
.subckt yc_vco vdd vss vctl b0 b1 b2 b3 pbias tank_p tank_n

xcore vdd vss ctap tank_p tank_n pbias yc_vco_core
xcoil tank_p tank_n ctap vss yc_coil
xbank tank_p tank_n vctl b0 b1 b2 b3 vdd vss yc_bank

* Estimated wire loads
cw_tank_p tank_p vss 15f $ 150 um of wide top metal to the divider and buffer
cw_tank_n tank_n vss 15f
cw_ctap ctap vss 10f $ 100 um from the tail to the coil tap
cw_vctl vctl vss 10f $ 200 um of narrow metal to the varactor wells

.ends yc_vco
