lo_reg line regulation, load step and start-up
vdd vdd 0 dc {vdd} ac 1
* bias stand-in
ibias vdd vbn 10u
xdiode vbn vbn 0 0 sg13_lv_nmos w=40u l=34u
vref vrefsrc 0 1.0
rref vrefsrc vref 100
xreg vref vbn vloop feedback feedback vdd 0 lo_reg
* mean load of the loop stages, stepped on from the bleed alone at 1 us
iload vloop 0 dc 40u pulse(0 40u 1u 1n 1n 10u 20u)
* switching peaks to 100 uA, two a period at 10 MHz, from 3 us
ipeak vloop 0 dc 0 pulse(0 60u 3u 200p 200p 1.6n 50n)
* start-up copy, supply and reference ramped in 1 us
vdds vdds 0 dc 0 pwl(0 0 1u {vdd})
ibiass vdds vbns 10u
xdiodes vbns vbns 0 0 sg13_lv_nmos w=40u l=34u
vrefs vrefsrcs 0 dc 0 pwl(0 0 1u 1.0)
rrefs vrefsrcs vrefs 100
xregs vrefs vbns vloops feedbacks feedbacks vdds 0 lo_reg
iloads vloops 0 40u
.control
set num_threads=1
save v(vloop) v(vloops) v(vdd)
op
let vloop_v = v(vloop)
echo "vloop_v = $&vloop_v"
alter iload dc = 100u
op
let vloop_peak_load_v = v(vloop)
echo "vloop_at_100ua_v = $&vloop_peak_load_v"
alter iload dc = 40u
dc vdd 1.08 1.32 0.12
let vmax = vecmax(v(vloop))
let vmin = vecmin(v(vloop))
let line_mv = (vmax - vmin)*1000
echo "line_mv = $&line_mv"
* 2 MHz supply line passed to vloop, for 20 mV on vdd
ac lin 1 2meg 2meg
let vloop_2mhz_mv = 20*mag(v(vloop))
echo "vloop_ripple_2mhz_mv = $&vloop_2mhz_mv"
* output impedance at the mean load over that of the 39 pF decoupling alone
* the local loop through the cascode shows here as a peak if it is underdamped
alter vdd ac = 0
alter iload ac = 1
ac dec 20 1meg 50meg
let zratio = mag(v(vloop))*2*pi*frequency*39p
let zout_over_decoupling = vecmax(zratio)
echo "zout_over_decoupling = $&zout_over_decoupling"
tran 0.2n 4u
meas tran vbefore avg v(vloop) from=0.8u to=1u
meas tran vlow min v(vloop) from=1u to=3u
meas tran vmean avg v(vloop) from=2.9u to=3u
meas tran vpeak min v(vloop) from=3.5u to=4u
let dip_mv = (vbefore - vlow)*1000
let peak_dip_mv = (vmean - vpeak)*1000
echo "load_step_dip_mv = $&dip_mv"
echo "peak_dip_mv = $&peak_dip_mv"
let tstart = -1
meas tran tstart when v(vloops)=0.89 rise=1
meas tran vsettled avg v(vloops) from=3.5u to=4u
if tstart > 0
let start_us = tstart*1e6
echo "startup_us = $&start_us"
end
echo "vloop_after_start_v = $&vsettled"
.endc
.end
