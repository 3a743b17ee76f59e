lo_reg loop gain
vdd vdd 0 {vdd}
* bias stand-in
ibias vdd vbn 10u
xdiode vbn vbn 0 0 sg13_lv_nmos w=40u l=34u
vref vrefsrc 0 1.0
rref vrefsrc vref 100
xreg vref vbn vloop vdd 0 lo_reg
* loop break at the sense gate, returned at the feedback tap
vinj inj 0 dc 0 ac 1
cbreak inj xreg.sense 1
* lightest load is the bleed alone, mean and peak loads of the loop stages follow
iload vloop 0 0
.control
set num_threads=1
save v(xreg.feedback) v(xreg.sense)
foreach load 0 40u 100u
alter iload dc = $load
ac dec 40 1k 1g
let tloop = -v(xreg.feedback)/v(xreg.sense)
let mag = db(tloop)
let ph = 180*cph(tloop)/pi
let fu = -1
meas ac fu when mag=0 fall=1
if fu > 0
meas ac phu find ph at=fu
let pm = 180 + phu
let fmhz = fu/1e6
echo "phase_margin_deg = $&pm"
if $load = 0
echo "unity_gain_mhz_light = $&fmhz"
end
if $load = 40u
echo "unity_gain_mhz_mean = $&fmhz"
end
if $load = 100u
echo "unity_gain_mhz_heavy = $&fmhz"
end
end
destroy all
end
.endc
.end
