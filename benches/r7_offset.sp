* Static phase offset of yc_pfd and yc_cp in lock
.include ../spice/yc_pfd.spice
.include ../spice/yc_cp.spice
.include ../spice/yc_lpf.spice
.include ../spice/yc_bias.spice
.include ../spice/yc_bank.spice
.param vdd=1.8 skew=0 vlock=0.9

* Power the pump and its reference
vsup vdd 0 {vdd}
xbias vdd 0 nbias pbias icp ipre yc_bias
xpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive ref, and fb late by skew
vref refp 0 pulse(0 {vdd} 2n 200p 200p 3.8n 8n)
rref refp ref 50
vfb fbp 0 pulse(0 {vdd} {2n+skew} 200p 200p 3.8n 8n)
rfb fbp fb 50
ven en 0 {vdd}

* Wire the detector, pump and filter as in the loop, with an ammeter into the filter
xpfd vdd 0 ref fb en up upb dn dnb yc_pfd
xcp vdd 0 dn dnb up upb out icp 0 0 0 0 yc_cp
vam out vctl 0
xlpf vctl 0 yc_lpf

* Load vctl with the bank's varactor, the tank held at its common mode
* The filter's own C2 is only 0.12 pF, so without the varactor each pulse would swing vctl by tenths of a volt.
vtp tank_p 0 0.8
vtn tank_n 0 0.8
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
xbank tank_p tank_n vctl b0 b1 b2 b3 vdd 0 yc_bank

.ic v(vctl)={vlock} v(xlpf.mid)={vlock}

* Measure after 46 ns, since the varactor's gate network still moves charge on vctl before that
.tran 2p 78n

.control
set num_threads=1

* Measure the net charge at two skews, at each end of the window
foreach vl 0.45 1.35
  alterparam vlock=$vl
  alterparam skew=-30p
  reset
  run
  meas tran qa integ i(vam) from=46n to=78n
  set qlow = "$&qa"
  alterparam skew=30p
  reset
  run
  meas tran qb integ i(vam) from=46n to=78n
  set qhigh = "$&qb"

  * Interpolate the zero crossing
  let offset = -30 + 60 * $qlow / ($qlow - $qhigh)
  let charge_fc = $qlow * 1e15 / 4
  let slope = ($qhigh - $qlow) * 1e15 / 4 / 60
  echo "r7_offset: locked offset at vctl $vl V"
  echo "offset_ps = $&offset"
  echo "skew -30 ps, $vl V: $&charge_fc fC a cycle, slope $&slope fC/ps"
end
.endc

.end
