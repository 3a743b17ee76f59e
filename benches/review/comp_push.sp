comparators with lo_latch, delay to the steering edges against supply

vbias vdd 0 {vdd}
vcorner corner 0 {vdd}
rcorner corner 0 1k
vloop_source loop_source 0 0.9
rloop loop_source loop 10

* reference stand-in for lo_core
iref vdd vbn 10u
xref vbn vbn 0 0 sg13_lv_nmos w=40u l=34u
icascode vdd vcn 10u
xcascode vcn vcn cascode_foot 0 sg13_lv_nmos w=10u l=1u
xcascode_foot cascode_foot cascode_foot 0 0 sg13_lv_nmos w=40u l=34u
cvbn vbn 0 50f
cvcn vcn 0 30f
xbias vbn vcn vbp vdd 0 lo_bias
cvbp vbp 0 30f

* ladder tap stand-ins
vtap_high tap_high_source 0 0.8
rtap_high tap_high_source vh 20k
ctap_high vh 0 1p
vtap_low tap_low_source 0 0.3
rtap_low tap_low_source vl 20k
ctap_low vl 0 1p

* ramp: 10.5 mV/ns for 60 mV either side of each threshold, faster between
vramp ramp_source 0 pwl(0 0.27 2n 0.27 10.57n 0.36 18.17n 0.74 27.69n 0.84 30n 0.84 39.52n 0.74 47.12n 0.36 56.64n 0.26 60n 0.26)
rramp ramp_source ramp 100
cramp ramp 0 2p
cwire_ramp ramp 0 100f

xhigh ramp vh r vbn loop vdd 0 lo_comp_high
xlow vl ramp s vbp loop vdd 0 lo_comp_low
cwire_s s 0 10f
cwire_r r 0 10f
xlatch s r q qb chg chgb loop 0 lo_latch

* steering gate loads of lo_core and wiring
cchg chg 0 60f
cchgb chgb 0 60f
cq q 0 10f
cqb qb 0 5f

.control
set num_threads=1
let supply = vector(3)
let supply[0] = 1.08
let supply[1] = 1.2
let supply[2] = 1.32
let delay_chgb = vector(3)
let delay_chg = vector(3)
let s_middle = vector(3)
let r_middle = vector(3)
let pick = vector(1)
let corner_value = vector(1)
let index = 0
while index < 3
  let value = supply[index]
  alter vbias dc = $&value
  save v(ramp) v(vh) v(vl) v(s) v(r) v(chg) v(chgb) v(corner)
  tran 5p 60n 0 20p
  * ramp up through vh resets the latch, ramp down through vl sets it
  meas tran cross_high when v(ramp)=v(vh) rise=1
  meas tran edge_chgb when v(chgb)=0.45 rise=1 td=20n
  meas tran cross_low when v(ramp)=v(vl) fall=1 td=30n
  meas tran edge_chg when v(chg)=0.45 rise=1 td=30n
  let delay_chgb[index] = edge_chgb - cross_high
  let delay_chg[index] = edge_chg - cross_low
  * mid-ramp levels of s and r
  meas tran level_s find v(s) at=14n
  meas tran level_r find v(r) at=14n
  let s_middle[index] = level_s
  let r_middle[index] = level_r
  let corner_value[0] = v(corner)[0]
  if abs(value - corner_value) < 1e-3
    let pick[0] = index
  end
  let index = index + 1
end
let delay_to_chgb_ns = delay_chgb[pick] * 1e9
let delay_to_chg_ns = delay_chg[pick] * 1e9
let delay_to_chgb_push_ps = (vecmax(delay_chgb) - vecmin(delay_chgb)) * 1e12
let delay_to_chg_push_ps = (vecmax(delay_chg) - vecmin(delay_chg)) * 1e12
let s_mid_ramp_v = vecmax(s_middle)
let r_mid_ramp_v = vecmax(r_middle)
echo "delay_to_chgb_ns = $&delay_to_chgb_ns"
echo "delay_to_chg_ns = $&delay_to_chg_ns"
echo "delay_to_chgb_push_ps = $&delay_to_chgb_push_ps"
echo "delay_to_chg_push_ps = $&delay_to_chg_push_ps"
echo "s_mid_ramp_v = $&s_mid_ramp_v"
echo "r_mid_ramp_v = $&r_mid_ramp_v"
print delay_chgb delay_chg s_middle r_middle
.endc
.end
