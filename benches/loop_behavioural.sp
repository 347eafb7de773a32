yardclock behavioural loop at the typical corner
* Not judged. It closes the loop of yc_pll with ideal blocks, and is where the blocks
* were swapped for their transistor versions (see the closed-loop failure notes).
.param vdd=1.8
.param fref=125e6 kvco=-245e6 vlock=0.9 f0=4.0e9 icp=200e-6
.param tdelay=200p

* supply and reference through 50 ohm
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {tdelay+4n} 200p 200p {0.5/fref-200p} {1/fref})
rref refsrc ref 50
cref ref 0 5f

* detector: two flip-flops and a delayed reset
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
aup one refd zero rst up upn dff
adn one fbd zero rst dn dnn dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aone one one1
.model one1 d_pullup
azero zero zero1
.model zero1 d_pulldown
aand [up dn] rst and
.model and d_and(rise_delay=100p fall_delay=10p)
adac [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump, crossed because the oscillator gain is negative
bcp 0 vctl i={icp*(v(dna)-v(upa))/vdd}

* filter
rz vctl vz 8.5k
c1 vz 0 45p
c2 vctl 0 1.9p

* oscillator and divider as one phase, in cycles of the divided output
bphi 0 phi i={(f0+kvco*(v(vctl)-vlock))/32}
cphi phi 0 1
rphi phi 0 1e12
bfb fbraw 0 v={vdd/2*(1+tanh(20*sin(2*3.14159265*v(phi))))}
rfb fbraw fb 50
cfb fb 0 5f

* start in lock with the reference 300 ps late
.ic v(vctl)={vlock} v(vz)={vlock} v(phi)=0.5
.tran 5p 1.5u 0 20p
.control
set num_threads=1
run
meas tran vctl_end avg v(vctl) from=1.3u to=1.5u
meas tran fb_edge when v(fb)=0.9 rise=180
meas tran ref_edge when v(ref)=0.9 rise=180
let phase_error_ps = (fb_edge - ref_edge)*1e12
print phase_error_ps
.endc
.end
