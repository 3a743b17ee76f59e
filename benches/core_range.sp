lo_core ramp currents at codes 0 and 1023

* supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 10u
vreference reference 0 1.0
rreference reference vref 100

* code inputs at vdd levels through 1 kohm
vcode0 code0_drive 0 0
vcode1 code1_drive 0 0
vcode2 code2_drive 0 0
vcode3 code3_drive 0 0
vcode4 code4_drive 0 0
vcode5 code5_drive 0 0
vcode6 code6_drive 0 0
vcode7 code7_drive 0 0
vcode8 code8_drive 0 0
vcode9 code9_drive 0 0
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k
rcode5 code5_drive code5 1k
rcode6 code6_drive code6 1k
rcode7 code7_drive code7 1k
rcode8 code8_drive code8 1k
rcode9 code9_drive code9 1k

* steering held on charge at vloop levels through 1 kohm
vchg chg_drive 0 0.9
vchgb chgb_drive 0 0
rchg chg_drive chg 1k
rchgb chgb_drive chgb 1k

* ramp held at its mean
vramp ramp 0 0.55

xdut iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd 0 sum pgate mirror_drain discharge_gate lo_core
.include $ROOT/circuits/lo_sum_amp.sp
xsum_amp sum mirror_drain level pgate pgate discharge_gate discharge_gate vbn vdd 0 lo_sum_amp
.include $ROOT/circuits/lo_ladder.sp
xladder vref vh vl level 0 lo_ladder

* gate loads standing in for the bias users
xload_vbn 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vcn 0 vcn 0 0 sg13_lv_nmos w=10u l=0.5u

.control
set num_threads=1
save i(vramp) v(vdd)
op
let now = v(vdd)
set supply = $&now
let now = i(vramp)
set code0 = $&now

* every code bit high
alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = $supply
alter vcode3 dc = $supply
alter vcode4 dc = $supply
alter vcode5 dc = $supply
alter vcode6 dc = $supply
alter vcode7 dc = $supply
alter vcode8 dc = $supply
alter vcode9 dc = $supply
op
let now = i(vramp)
set code1023 = $&now

let i_code0_ua = $code0 * 1e6
let i_code1023_ua = $code1023 * 1e6
let current_ratio = $code1023 / $code0
echo "i_code0_ua = $&i_code0_ua"
echo "i_code1023_ua = $&i_code1023_ua"
echo "current_ratio = $&current_ratio"
.endc
.end
