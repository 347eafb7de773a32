* Static phase offset of yc_pfd and yc_cp in lock
.include ../spice/yc_pfd.spice
.include ../spice/yc_cp.spice
.include ../spice/yc_lpf.spice
.include ../spice/yc_bias.spice
.include ../spice/yc_bank.spice
.param vdd=1.8 skew=0 vlock=0.9 t0=0 t1=0 t2=0 t3=0

* Power the pump and its reference
vsup vdd 0 {vdd}
xbias vdd 0 nbias pbias icp ipre yc_bias
xpre ipre ipre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Set the pump trim, code 0 unless altered
vt0 t0 0 {t0*vdd}
vt1 t1 0 {t1*vdd}
vt2 t2 0 {t2*vdd}
vt3 t3 0 {t3*vdd}

* Drive ref through 50 ohm with 200 ps edges
vref refp 0 pulse(0 {vdd} 2n 200p 200p 3.8n 8n)
rref refp ref 50
cwr ref 0 10f

* Drive fb from an inverter pair sized as the divider's output stage
* fb must keep the divider's fast edge, because the input gates turn a slow edge into delay at the
* ports. The skew is therefore read at the port crossings rather than taken from the source.
vfb fbp 0 pulse(0 {vdd} {2n+skew} 50p 50p 3.8n 8n)
xfb1n fbm fbp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb1p fbm fbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb2n fb fbm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb2p fb fbm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwf fb 0 10f
ven en 0 {vdd}

* Wire the detector, pump and filter as in the loop, with an ammeter into the filter
xpfd vdd 0 ref fb en up upb dn dnb yc_pfd
xcp vdd 0 dn dnb up upb out icp t0 t1 t2 t3 yc_cp
vam out vctl 0
xlpf vctl vc1 vwell 0 yc_lpf

* Load vctl with the bank's varactor, the tank held at its common mode
* The filter's own C2 is only 0.12 pF, so without the varactor each pulse would swing vctl by tenths of a volt.
vtp tank_p 0 0.8
vtn tank_n 0 0.8
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
xbank tank_p tank_n vwell b0 b1 b2 b3 vdd 0 yc_bank

.ic v(vctl)={vlock} v(vc1)={vlock}

* Measure after 46 ns, since the varactor's gate network still moves charge on vctl before that
* A tight reltol holds the step near the pulses, with 20 ps between them. At tt the offsets moved by
* 0.03 ps from a fixed 2 ps step at the default reltol, in 40% of the time, and at ss and 0.45 V the
* default reltol read +19.1 ps where 1e-5 and 1e-6 both read +30.2 ps.
.options reltol=3e-6
.tran 2p 78n 0 20p

.control
set num_threads=1

* Measure the net charge and the port skew at two skews, at each end of the window and in its middle
foreach vl 0.45 0.9 1.35
  alterparam vlock=$vl
  alterparam skew=-30p
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran qa integ i(vam) from=46n to=78n
  meas tran refa when v(ref)=$&half rise=1 td=73n
  meas tran fba when v(fb)=$&half rise=1 td=73n
  set qlow = "$&qa"
  let porta = (fba - refa) * 1e12
  set skewlow = "$&porta"
  meas tran upona when v(xcp.gu)=$&half fall=1 td=73n
  meas tran upoffa when v(xcp.gu)=$&half rise=1 td=73n
  meas tran dnona when v(xcp.gd)=$&half rise=1 td=73n
  meas tran dnoffa when v(xcp.gd)=$&half fall=1 td=73n
  let ona = (upoffa - upona - dnoffa + dnona) * 1e12
  set onlow = "$&ona"
  alterparam skew=30p
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran qb integ i(vam) from=46n to=78n
  meas tran refb when v(ref)=$&half rise=1 td=73n
  meas tran fbb when v(fb)=$&half rise=1 td=73n
  set qhigh = "$&qb"
  let portb = (fbb - refb) * 1e12
  set skewhigh = "$&portb"
  meas tran uponb when v(xcp.gu)=$&half fall=1 td=73n
  meas tran upoffb when v(xcp.gu)=$&half rise=1 td=73n
  meas tran dnonb when v(xcp.gd)=$&half rise=1 td=73n
  meas tran dnoffb when v(xcp.gd)=$&half fall=1 td=73n
  let onb = (upoffb - uponb - dnoffb + dnonb) * 1e12
  set onhigh = "$&onb"

  * Interpolate the zero crossing in port skew
  let offset = $skewlow + ($skewhigh - $skewlow) * $qlow / ($qlow - $qhigh)
  let charge_fc = $qlow * 1e15 / 4
  let slope = ($qhigh - $qlow) * 1e15 / 4 / ($skewhigh - $skewlow)
  echo "r7_offset: locked offset at vctl $vl V"
  echo "offset_ps = $&offset"
  echo "port skew $skewlow ps, $vl V: $&charge_fc fC a cycle, slope $&slope fC/ps"

  * Interpolate the switches' on-time difference at zero port skew
  * Each on-time is read where the pump's out switch gate crosses half the supply, source less sink.
  let onskew = $onlow + ($onhigh - $onlow) * (0 - $skewlow) / ($skewhigh - $skewlow)
  echo "on-time difference $onlow ps at $skewlow ps, $onhigh ps at $skewhigh ps"
  echo "switch_on_skew_ps = $&onskew"
end
.endc

.end
