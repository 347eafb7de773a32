* Varactor charge drift against solver tolerance
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125

* One varactor section of yc_bank, its channel floating on 100 pF
* The gate swings as the tank drives it at ss and 125 C. A DC current from the channel would charge
* the 100 pF steadily, and the kit's model has no DC path between gate and channel.
vg g 0 sin(0 0.8 4e9)
xvp vs g vs vs sky130_fd_pr__pfet_01v8 w=199.92 l=0.5 nf=476 ad=28.99 as=29.11 pd=337.96 ps=339.38
cs vs 0 100p

* Linear capacitor in the same place, which must not drift
vgl gl 0 sin(0 0.8 4e9)
cl vl gl 1p
csl vl 0 100p

.ic v(vs)=0.766 v(vl)=0.766

.control
set num_threads=1
set numdgt=6

* Drift rate from the mean voltage over 1 ns windows 39 ns apart
foreach tolerance 1e-3 1e-4 5e-5 1e-5
  foreach step 5p 1p
    reset
    option reltol=$tolerance
    tran $step 60n 0 $step uic
    meas tran va avg v(vs) from=20n to=21n
    meas tran vb avg v(vs) from=59n to=60n
    meas tran la avg v(vl) from=20n to=21n
    meas tran lb avg v(vl) from=59n to=60n
    let drift_ua = 1e6 * 100p * (vb - va) / 39n
    let linear_ua = 1e6 * 100p * (lb - la) / 39n
    echo "reltol $tolerance, step $step: varactor $&drift_ua uA, linear capacitor $&linear_ua uA"
  end
end
quit
.endc
.end
