* yc_bias start-up and reference currents
.include ../spice/yc_bias.spice
.include ../spice/yc_preset.spice
.param vdd=1.8

* Supply ramps over 1 us
vsup vdd 0 pwl(0 0 1u {vdd})
vsupl vddl 0 pwl(0 0 1u {vdd})

* Bias under test
xdut vdd 0 nbias pbias icp ipre yc_bias

* Pump reference diode
vmcp icp cpd 0
xcpd cpd cpd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA at the nbias density

* Preset replica, held off with vctl at mid-window
vmpre ipre pred 0
xpre vddl 0 enoff vctl vctl pred level_low level_high yc_preset
venoff enoffp 0 0
renoff enoffp enoff 50
vctl vctl 0 0.9

* Consumer mirrors on nbias
* Output buffer 3 mA, CML divider 0.8 mA, window comparators 55 uA
xnload nl nbias 0 0 sky130_fd_pr__nfet_01v8 w=386 l=1 nf=38 ad=55.97 as=58.9 pd=397.1 ps=418
vnl vddl nl 0

* Consumer mirror on pbias
* Oscillator tail, 4 mA into the centre tap
xpload pl pbias vddl vddl sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
vpl pl 0 0.5

* Resistor of the filter's size
vrm rm 0 1
xrm rm 0 0 sky130_fd_pr__res_high_po w=1.41 l=35.65

.tran 2n 5u 0 5n

.control
run

* Settled values
meas tran icp_avg avg i(vmcp) from=4.5u to=5u
meas tran ipre_avg avg i(vmpre) from=4.5u to=5u
meas tran nbias_avg avg v(nbias) from=4.5u to=5u
meas tran pbias_avg avg v(pbias) from=4.5u to=5u
meas tran ivdd_avg avg i(vsup) from=4.5u to=5u
meas tran irm_avg avg i(vrm) from=4.5u to=5u

* Start-up to 95 percent of the pump reference
let target = 0.95 * icp_avg
meas tran t_start when i(vmcp)=target cross=last

* Figures
let i_cp_ua = icp_avg * 1e6
let i_pre_ua = ipre_avg * 1e6
let v_nbias = nbias_avg
let v_pbias = pbias_avg
let r_filter = -1 / irm_avg
* The pump scales the 20 uA reference to 200 uA
let icp_r_v = 10 * icp_avg * r_filter
let i_vdd_ma = -ivdd_avg * 1e3
let startup_us = t_start * 1e6
echo "bias bench done"
print i_cp_ua i_pre_ua v_nbias v_pbias icp_r_v i_vdd_ma startup_us
.endc

.end
