lo_sum_amp's two amplifiers leaving their rails after a supply ramp, code 1023

* supply and reference ramp up in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
ireference vdd iref pwl(0 0 1u 10u)
vreference reference 0 pwl(0 0 1u 1.0)
rreference reference vref 100
cref iref 0 1p

* code 1023 from drivers on vdd through 1 kohm
rcode0 vdd code0 1k
rcode1 vdd code1 1k
rcode2 vdd code2 1k
rcode3 vdd code3 1k
rcode4 vdd code4 1k
rcode5 vdd code5 1k
rcode6 vdd code6 1k
rcode7 vdd code7 1k
rcode8 vdd code8 1k
rcode9 vdd code9 1k

* steering held on charge at vloop levels through 1 kohm
vchg chg_drive 0 pwl(0 0 1u 0.9)
vchgb chgb_drive 0 0
rchg chg_drive chg 1k
rchgb chgb_drive chgb 1k

* ramp held at its mean
vramp ramp 0 0.55

xdut iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd 0 sum pgate mirror_drain discharge_gate lo_core
xsum_amp sum mirror_drain level pgate pgate discharge_gate discharge_gate vbn vdd 0 lo_sum_amp
xladder vref vh vl level 0 lo_ladder

* gate loads standing in for the bias users: two comparator tails and lo_bias
xload_vbn1 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vbn2 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vbn3 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vcn 0 vcn 0 0 sg13_lv_nmos w=10u l=1u

.control
set num_threads=1
save v(sum) v(mirror_drain) v(level) v(pgate) v(discharge_gate) v(vdd) i(vramp)
tran 5n 40u 0 10n
let offset = abs(v(sum) - v(level))
let hold_offset = abs(v(mirror_drain) - v(level))
let headroom = v(vdd) - v(pgate)

* each amplifier is out of its rails once its inputs stay within 20 mV
meas tran last_railed when offset=20m cross=last from=1u to=40u
meas tran hold_last_railed when hold_offset=20m cross=last from=1u to=40u
meas tran offset_most max offset from=1u to=40u
meas tran offset_end find offset at=40u
meas tran hold_offset_end find hold_offset at=40u
meas tran headroom_end find headroom at=40u
meas tran headroom_least min headroom from=1u to=40u
meas tran gate_end find v(discharge_gate) at=40u
meas tran current_end find i(vramp) at=40u
let active_us = last_railed * 1e6
let hold_active_us = hold_last_railed * 1e6
let offset_end_mv = offset_end * 1e3
let hold_offset_end_mv = hold_offset_end * 1e3
let offset_most_mv = offset_most * 1e3
let pgate_vsg_end = headroom_end
let pgate_vsg_least = headroom_least
let discharge_gate_end = gate_end
let charge_end_ua = current_end * 1e6
echo "active_us = $&active_us"
echo "hold_active_us = $&hold_active_us"
echo "offset_end_mv = $&offset_end_mv"
echo "hold_offset_end_mv = $&hold_offset_end_mv"
echo "offset_most_mv = $&offset_most_mv"
echo "pgate_vsg_end = $&pgate_vsg_end"
echo "pgate_vsg_least = $&pgate_vsg_least"
echo "discharge_gate_end = $&discharge_gate_end"
echo "charge_end_ua = $&charge_end_ua"
.endc
.end
