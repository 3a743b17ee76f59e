lo_core ramp current after a supply ramp and after the major carry

* supply ramps up in 1 us with code 511, then 512 at step_up and 511 again at step_down;
* then code 0, and bit 9 alone as the first trial of the search, at trial_up and back at trial_down
.param step_up=120u step_down=135u code_zero=150u trial_up=165u trial_down=180u edge=0.2n
vsupply vdd 0 pwl(0 0 1u {vdd})
ireference vdd iref 10u
vreference reference 0 1.0
rreference reference vref 100

* code inputs at vdd levels through 1 kohm
vlow drive_low 0 pwl(0 0 1u {vdd} {step_up} {vdd} {step_up + edge} 0 {step_down} 0 {step_down + edge} {vdd}
+ {code_zero} {vdd} {code_zero + edge} 0)
vhigh drive_high 0 pwl(0 0 {step_up} 0 {step_up + edge} {vdd} {step_down} {vdd} {step_down + edge} 0
+ {trial_up} 0 {trial_up + edge} {vdd} {trial_down} {vdd} {trial_down + edge} 0)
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

xdut iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd 0 sum pgate mirror_drain discharge_gate lo_core
xsum_amp sum mirror_drain level pgate pgate discharge_gate discharge_gate vbn vdd 0 lo_sum_amp
xladder vref vh vl level 0 lo_ladder

* the real users of vbn and vcn, lo_comp_high with its inputs at the ramp mean and lo_bias, and the wire loads of lo_top
vinput input 0 pwl(0 0 1u 0.55)
vloop vloop 0 pwl(0 0 1u 0.9)
xhigh input input comparator_out vbn vloop vdd 0 lo_comp_high
xbias vbn vcn vbp vdd 0 lo_bias
cwire_vbn vbn 0 50f
cwire_vcn vcn 0 30f

.control
set num_threads=1
save i(vramp) v(sum)
tran 5n 195u 0 10n
let iramp = i(vramp)
wrdata ramp.txt i(vramp)
let powerup = 1u
let step_up = 120u
let step_down = 135u
let code_zero = 150u
let trial_up = 165u
let trial_down = 180u
let stop = 195u

* settled level before each event, the error against it and the last time it leaves 0.02 %
foreach step powerup step_up step_down trial_up trial_down
  if $step = powerup
    let start = powerup
    let next = step_up
  end
  if $step = step_up
    let start = step_up
    let next = step_down
  end
  if $step = step_down
    let start = step_down
    let next = code_zero
  end
  if $step = trial_up
    let start = trial_up
    let next = trial_down
  end
  if $step = trial_down
    let start = trial_down
    let next = stop
  end
  let before = next - 0.5u
  let late = start + 4u
  meas tran level avg iramp from=$&before to=$&next
  let error = 100 * abs(iramp - level) / level
  let last = 0
  meas tran last when error=0.02 cross=last from=$&start to=$&next
  meas tran level_late find iramp at=$&late
  let late_pct = 100 * (level_late - level) / level
  if last > start
    let settle_us = (last - start) * 1e6
    echo "{$step}_settle_us = $&settle_us"
  end
  if $step <> powerup
    echo "{$step}_error_pct = $&late_pct"
  end
end
.endc
.end
