lo_core sum-node and mirror-drain loop gains at codes 0 and 1023

* supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 10u
vreference reference 0 1.0
rreference reference vref 100
cref iref 0 1p

* code inputs at vdd levels through 1 kohm, all high or all low
vcode code_drive 0 0
rcode0 code_drive code0 1k
rcode1 code_drive code1 1k
rcode2 code_drive code2 1k
rcode3 code_drive code3 1k
rcode4 code_drive code4 1k
rcode5 code_drive code5 1k
rcode6 code_drive code6 1k
rcode7 code_drive code7 1k
rcode8 code_drive code8 1k
rcode9 code_drive code9 1k

* steering held on charge at vloop levels through 1 kohm
vchg chg_drive 0 0.9
vchgb chgb_drive 0 0
rchg chg_drive chg 1k
rchgb chgb_drive chgb 1k

* ramp held at its mean
vramp ramp 0 0.55

* each loop broken between its amplifier output and the gate line it drives
xcore iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd 0 sum pgate mirror_drain discharge_gate lo_core
xsum_amp sum mirror_drain level drive pgate hold discharge_gate vbn vdd 0 lo_sum_amp
xladder vref vh vl level 0 lo_ladder
vbreak drive pgate dc 0 ac 0
ibreak 0 pgate dc 0 ac 0
vbreak_hold hold discharge_gate dc 0 ac 0
ibreak_hold 0 discharge_gate dc 0 ac 0

* the real users of vbn and vcn, lo_comp_high with its inputs at the ramp mean and lo_bias, and the wire loads of lo_top
vinput input 0 0.55
vloop vloop 0 0.9
xhigh input input comparator_out vbn vloop vdd 0 lo_comp_high
xbias vbn vcn vbp vdd 0 lo_bias
cwire_vbn vbn 0 50f
cwire_vcn vcn 0 30f

.control
set num_threads=1
save v(pgate) v(drive) i(vbreak) v(hold) v(discharge_gate) i(vbreak_hold) v(vdd)
op
let now = v(vdd)
set supply = $&now

* code 0
alter vcode dc = 0
alter vbreak ac = 1
ac dec 40 1k 10g
alter vbreak ac = 0
alter ibreak ac = 1
ac dec 40 1k 10g
alter ibreak ac = 0
let tv = -ac1.v(drive)/ac1.v(pgate)
let ti = -i(vbreak)/(i(vbreak) + 1)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tloop)
let ph = 180*cph(tloop)/pi
let unity = -1
meas ac unity when mag=0 fall=1
if unity > 0
  meas ac phase find ph at=unity
  let margin = 180 + phase
  let unity_mhz = unity/1e6
  set margin_sum_0 = $&margin
  echo "phase_margin_sum_code_0_deg = $&margin"
  echo "unity_gain_sum_code_0_mhz = $&unity_mhz"
else
  set missing = yes
end
alter vbreak_hold ac = 1
ac dec 40 1k 10g
alter vbreak_hold ac = 0
alter ibreak_hold ac = 1
ac dec 40 1k 10g
alter ibreak_hold ac = 0
let tv = -ac3.v(hold)/ac3.v(discharge_gate)
let ti = -i(vbreak_hold)/(i(vbreak_hold) + 1)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tloop)
let ph = 180*cph(tloop)/pi
let unity = -1
meas ac unity when mag=0 fall=1
if unity > 0
  meas ac phase find ph at=unity
  let margin = 180 + phase
  let unity_mhz = unity/1e6
  set margin_hold_0 = $&margin
  echo "phase_margin_hold_code_0_deg = $&margin"
  echo "unity_gain_hold_code_0_mhz = $&unity_mhz"
else
  set missing = yes
end

* code 1023
alter vcode dc = $supply
alter vbreak ac = 1
ac dec 40 1k 10g
alter vbreak ac = 0
alter ibreak ac = 1
ac dec 40 1k 10g
alter ibreak ac = 0
let tv = -ac5.v(drive)/ac5.v(pgate)
let ti = -i(vbreak)/(i(vbreak) + 1)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tloop)
let ph = 180*cph(tloop)/pi
let unity = -1
meas ac unity when mag=0 fall=1
if unity > 0
  meas ac phase find ph at=unity
  let margin = 180 + phase
  let unity_mhz = unity/1e6
  set margin_sum_1023 = $&margin
  echo "phase_margin_sum_code_1023_deg = $&margin"
  echo "unity_gain_sum_code_1023_mhz = $&unity_mhz"
else
  set missing = yes
end
alter vbreak_hold ac = 1
ac dec 40 1k 10g
alter vbreak_hold ac = 0
alter ibreak_hold ac = 1
ac dec 40 1k 10g
alter ibreak_hold ac = 0
let tv = -ac7.v(hold)/ac7.v(discharge_gate)
let ti = -i(vbreak_hold)/(i(vbreak_hold) + 1)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tloop)
let ph = 180*cph(tloop)/pi
let unity = -1
meas ac unity when mag=0 fall=1
if unity > 0
  meas ac phase find ph at=unity
  let margin = 180 + phase
  let unity_mhz = unity/1e6
  set margin_hold_1023 = $&margin
  echo "phase_margin_hold_code_1023_deg = $&margin"
  echo "unity_gain_hold_code_1023_mhz = $&unity_mhz"
else
  set missing = yes
end

* the row takes the worst loop and code, and nothing when any has no crossing
if $?missing = 0
  let worst = $margin_sum_0
  foreach other $margin_sum_1023 $margin_hold_0 $margin_hold_1023
    if $other < worst
      let worst = $other
    end
  end
  echo "phase_margin_deg = $&worst"
end
.endc
.end
