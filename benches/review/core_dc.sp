lo_core ramp-averaged currents against code and supply, and the array's superposition at each carry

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

* steering inputs at vloop levels through 1 kohm
vchg chg_drive 0 0.9
vchgb chgb_drive 0 0
rchg chg_drive chg 1k
rchgb chgb_drive chgb 1k

* ramp held by the bench and swept between the thresholds
vramp ramp 0 0.55

xdut iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd 0 sum pgate mirror_drain discharge_gate lo_core
xsum_amp sum mirror_drain level pgate pgate discharge_gate discharge_gate vbn vdd 0 lo_sum_amp
xladder vref vh vl level 0 lo_ladder

* gate loads standing in for the bias users
xload_vbn 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vcn 0 vcn 0 0 sg13_lv_nmos w=10u l=0.5u

.control
set num_threads=1
save i(vramp) v(vdd) v(vl) v(vh)
op
let now = v(vdd)
set corner_supply = $&now
let now = v(vl)
set low = "$&now"
let now = v(vh)
set high = "$&now"
echo "ramp_low_v = $low"
echo "ramp_high_v = $high"

* each figure is the harmonic mean over the ramp, 1/mean(1/I), as the characterisation takes it
set codes = ( 0 1 2 4 8 16 32 64 128 256 512 15 31 63 127 255 511 1023 )
foreach pass 0 1
  set direction = charge
  if $pass = 1
    set direction = discharge
    alter vchg dc = 0
    alter vchgb dc = 0.9
  end

  * supply sensitivity at codes 0, 512 and 1023
  foreach code 0 512 1023
    foreach supply 1.08 1.32
      alter vsupply dc = $supply
      let bit = 0
      while bit < 10
        let level = $supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
        alter vcode$&bit dc = $&level
        let bit = bit + 1
      end
      dc vramp $low $high 0.01
      let mean_current = 1 / mean(1 / abs(i(vramp)))
      if $supply = 1.08
        set at_low = "$&mean_current"
      else
        set at_high = "$&mean_current"
      end
    end
    let change = 100 * ($at_high - $at_low) / $at_low
    echo "{$direction}_supply_code{$code}_pct = $&change"
  end

  * every bit alone, the carry codes and full scale at the corner's supply
  alter vsupply dc = $corner_supply
  foreach code $codes
    let bit = 0
    while bit < 10
      let level = $corner_supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
      alter vcode$&bit dc = $&level
      let bit = bit + 1
    end
    dc vramp $low $high 0.01
    let mean_current = 1 / mean(1 / abs(i(vramp)))
    set current_$code = "$&mean_current"
  end

  * superposition at each carry: the dc step against the step that the bits alone predict
  let lsb = ($current_1023 - $current_0) / 1023
  let full_ua = $current_1023 * 1e6
  let zero_ua = $current_0 * 1e6
  let lsb_na = lsb * 1e9
  echo "{$direction}_code0_ua = $&zero_ua"
  echo "{$direction}_code1023_ua = $&full_ua"
  echo "{$direction}_lsb_na = $&lsb_na"
  if $pass = 0
    set charge_512 = "$current_512"
  else
    set discharge_512 = "$current_512"
  end
  let step = $current_16 - $current_15
  let error = (step - ($current_16 - $current_0 - (0 + $current_1 - $current_0 + $current_2 - $current_0 + $current_4 - $current_0 + $current_8 - $current_0))) / lsb
  let step = step / lsb
  echo "{$direction}_step_16_lsb = $&step"
  echo "{$direction}_superposition_16_lsb = $&error"
  let step = $current_32 - $current_31
  let error = (step - ($current_32 - $current_0 - (0 + $current_1 - $current_0 + $current_2 - $current_0 + $current_4 - $current_0 + $current_8 - $current_0 + $current_16 - $current_0))) / lsb
  let step = step / lsb
  echo "{$direction}_step_32_lsb = $&step"
  echo "{$direction}_superposition_32_lsb = $&error"
  let step = $current_64 - $current_63
  let error = (step - ($current_64 - $current_0 - (0 + $current_1 - $current_0 + $current_2 - $current_0 + $current_4 - $current_0 + $current_8 - $current_0 + $current_16 - $current_0 + $current_32 - $current_0))) / lsb
  let step = step / lsb
  echo "{$direction}_step_64_lsb = $&step"
  echo "{$direction}_superposition_64_lsb = $&error"
  let step = $current_128 - $current_127
  let error = (step - ($current_128 - $current_0 - (0 + $current_1 - $current_0 + $current_2 - $current_0 + $current_4 - $current_0 + $current_8 - $current_0 + $current_16 - $current_0 + $current_32 - $current_0 + $current_64 - $current_0))) / lsb
  let step = step / lsb
  echo "{$direction}_step_128_lsb = $&step"
  echo "{$direction}_superposition_128_lsb = $&error"
  let step = $current_256 - $current_255
  let error = (step - ($current_256 - $current_0 - (0 + $current_1 - $current_0 + $current_2 - $current_0 + $current_4 - $current_0 + $current_8 - $current_0 + $current_16 - $current_0 + $current_32 - $current_0 + $current_64 - $current_0 + $current_128 - $current_0))) / lsb
  let step = step / lsb
  echo "{$direction}_step_256_lsb = $&step"
  echo "{$direction}_superposition_256_lsb = $&error"
  let step = $current_512 - $current_511
  let error = (step - ($current_512 - $current_0 - (0 + $current_1 - $current_0 + $current_2 - $current_0 + $current_4 - $current_0 + $current_8 - $current_0 + $current_16 - $current_0 + $current_32 - $current_0 + $current_64 - $current_0 + $current_128 - $current_0 + $current_256 - $current_0))) / lsb
  let step = step / lsb
  echo "{$direction}_step_512_lsb = $&step"
  echo "{$direction}_superposition_512_lsb = $&error"
end

* the net discharge current over the charge current at code 512; the duty cycle follows it
let net_ratio_pct = 100 * ($discharge_512 / $charge_512 - 1)
echo "net_ratio_pct = $&net_ratio_pct"
.endc
.end
