lo_core ramp current after a supply ramp and after the major carry

* supply ramps up in 1 us with code 511, then 512 at step_up and 511 again at step_down
.param step_up=120u step_down=135u stop=150u edge=0.2n
vsupply vdd 0 pwl(0 0 1u {vdd})
ireference vdd iref 10u

* code inputs at vdd levels through 1 kohm
vlow drive_low 0 pwl(0 0 1u {vdd} {step_up} {vdd} {step_up + edge} 0 {step_down} 0 {step_down + edge} {vdd})
vhigh drive_high 0 pwl(0 0 {step_up} 0 {step_up + edge} {vdd} {step_down} {vdd} {step_down + edge} 0)
rcode0 drive_low code0 1k
rcode1 drive_low code1 1k
rcode2 drive_low code2 1k
rcode3 drive_low code3 1k
rcode4 drive_low code4 1k
rcode5 drive_low code5 1k
rcode6 drive_low code6 1k
rcode7 drive_low code7 1k
rcode8 drive_low code8 1k
rcode9 drive_high code9 1k

* steering held on charge at vloop levels through 1 kohm
vchg chg_drive 0 0.9
vchgb chgb_drive 0 0
rchg chg_drive chg 1k
rchgb chgb_drive chgb 1k

* ramp held at its mean
vramp ramp 0 0.55

xdut iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd 0 sum pgate mirror_drain lo_core
xsum_amp sum mirror_drain pgate pgate vbn vdd 0 lo_sum_amp

* gate loads standing in for the bias users: two comparator tails and lo_bias
xload_vbn1 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vbn2 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vbn3 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vcn 0 vcn 0 0 sg13_lv_nmos w=10u l=0.5u

.control
set num_threads=1
save i(vramp) v(sum)
tran 5n 150u 0 10n
let iramp = i(vramp)
let step_up = 120u
let step_down = 135u
let stop = 150u
let up_before = step_up - 0.5u
let down_before = step_down - 0.5u
let stop_before = stop - 0.5u
let up_late = step_up + 4u
let down_late = step_down + 4u

* settled levels of code 511 and 512
meas tran level_low avg iramp from=$&up_before to=$&step_up
meas tran level_high avg iramp from=$&down_before to=$&step_down
meas tran level_end avg iramp from=$&stop_before to=$&stop
meas tran sum_settled avg v(sum) from=$&up_before to=$&step_up

* error against the settled level and the last time it leaves 0.02 %
let error_low = 100 * abs(iramp - level_low) / level_low
let error_high = 100 * abs(iramp - level_high) / level_high
let error_end = 100 * abs(iramp - level_end) / level_end
meas tran powerup_last when error_low=0.02 cross=last from=1u to=$&step_up
meas tran up_last when error_high=0.02 cross=last from=$&step_up to=$&step_down
meas tran down_last when error_end=0.02 cross=last from=$&step_down to=$&stop
meas tran up_level find iramp at=$&up_late
meas tran down_level find iramp at=$&down_late

let powerup_settle_us = powerup_last * 1e6
let up_settle_us = (up_last - step_up) * 1e6
let down_settle_us = (down_last - step_down) * 1e6
let up_error_pct = 100 * (up_level - level_high) / level_high
let down_error_pct = 100 * (down_level - level_end) / level_end
let end_drift_pct = 100 * (level_end - level_low) / level_low
let sum_mv = sum_settled * 1e3
echo "powerup_settle_us = $&powerup_settle_us"
echo "up_settle_us = $&up_settle_us"
echo "down_settle_us = $&down_settle_us"
echo "up_error_pct = $&up_error_pct"
echo "down_error_pct = $&down_error_pct"
echo "end_drift_pct = $&end_drift_pct"
echo "sum_mv = $&sum_mv"
.endc
.end
