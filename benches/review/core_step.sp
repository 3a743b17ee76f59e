lo_core ramp current after a code step and after a supply ramp

* supply ramps up in 1 us, then code 512 falls to 0 at 10 us and comes back at 20 us
vsupply vdd 0 pwl(0 0 1u {vdd})
ireference vdd iref 10u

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
vcode9 code9_drive 0 pwl(0 0 1u {vdd} 10u {vdd} 10.0001u 0 20u 0 20.0001u {vdd})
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

xdut iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd 0 sum pgate mirror_drain lo_core
xsum_amp sum mirror_drain pgate vbn vdd 0 lo_sum_amp

* gate loads standing in for the bias users
xload_vbn 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vcn 0 vcn 0 0 sg13_lv_nmos w=10u l=0.5u

.control
set num_threads=1
save i(vramp) v(sum)
tran 2n 30u 0 5n
let iramp = i(vramp)

* levels before the step and at the end
meas tran level_before avg iramp from=9.5u to=10u
meas tran level_final avg iramp from=29.5u to=30u
meas tran sum_before avg v(sum) from=9.5u to=10u

* after code 512 returns; 1.6 us is the settling time a calibration window allows
meas tran level_peak max iramp from=20u to=20.3u
meas tran level_late find iramp at=21.6u

let start_error_pct = 100 * (level_before - level_final) / level_final
let step_peak_pct = 100 * (level_peak - level_final) / level_final
let step_error_pct = 100 * (level_late - level_final) / level_final
let start_sum_mv = sum_before * 1e3
echo "start_error_pct = $&start_error_pct"
echo "start_sum_mv = $&start_sum_mv"
echo "step_peak_pct = $&step_peak_pct"
echo "step_error_pct = $&step_error_pct"
.endc
.end
