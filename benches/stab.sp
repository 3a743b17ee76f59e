lo_reg loop gain
vdd vdd 0 {vdd}

* bias stand-in
ibias vdd vbn 10u
xdiode vbn vbn 0 0 sg13_lv_nmos w=40u l=34u
vref vrefsrc 0 1.0
rref vrefsrc vref 100

* loop broken between the divider tap and the amplifier gate
* the inductor closes the loop at dc, the capacitor injects at the gate
xreg vref vbn vloop feedback sense vdd 0 lo_reg
lbreak feedback sense 1g
vinj inj 0 dc 0 ac 1
cbreak inj sense 1

* lightest load is the bleed alone, mean and peak loads of the loop stages follow
iload vloop 0 0

.control
set num_threads=1
save v(feedback) v(sense)
let margins = vector(3)
let crossovers = vector(3)
let found = 0
let index = 0
foreach load 0 40u 100u
  alter iload dc = $load
  ac dec 40 1k 1g
  let tloop = -v(feedback)/v(sense)
  let mag = db(tloop)
  let ph = 180*cph(tloop)/pi
  let fu = -1
  meas ac fu when mag=0 fall=1
  if fu > 0
    meas ac phu find ph at=fu
    let margins[index] = 180 + phu
    let crossovers[index] = fu/1e6
    let found = found + 1
  end
  echo "load $load: crossing found $&found of 3"
  destroy all
  let index = index + 1
end

* a load without a 0 db crossing leaves the figure unprinted, so the row fails
if found = 3
  let phase_margin_deg = vecmin(margins)
  let unity_gain_mhz_light = crossovers[0]
  let unity_gain_mhz_mean = crossovers[1]
  let unity_gain_mhz_heavy = crossovers[2]
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz_light = $&unity_gain_mhz_light"
  echo "unity_gain_mhz_mean = $&unity_gain_mhz_mean"
  echo "unity_gain_mhz_heavy = $&unity_gain_mhz_heavy"
end
print margins
.endc
.end
