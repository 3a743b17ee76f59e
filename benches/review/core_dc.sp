lo_core dc currents against code, supply and ramp level

* supply and reference
vsupply vdd 0 {vdd}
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

* ramp held
vramp ramp 0 0.55

xdut iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd 0 sum pgate mirror_drain lo_core
xsum_amp sum mirror_drain pgate pgate vbn vdd 0 lo_sum_amp

* gate loads standing in for the bias users
xload_vbn 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vcn 0 vcn 0 0 sg13_lv_nmos w=10u l=0.5u

.control
set num_threads=1
save i(vramp) v(vdd)
op
let now = v(vdd)
set supply = $&now

* code 512, charge
alter vcode9 dc = $supply
op
let now = i(vramp)
set charge_mid = $&now
alter vramp dc = 0.84
op
let now = i(vramp)
set charge_top = $&now
alter vramp dc = 0.3
op
let now = i(vramp)
set charge_bottom = $&now

* code 512, discharge
alter vchg dc = 0
alter vchgb dc = 0.9
alter vramp dc = 0.55
op
let now = -i(vramp)
set discharge_mid = $&now
alter vramp dc = 0.26
op
let now = -i(vramp)
set discharge_bottom = $&now
alter vramp dc = 0.8
op
let now = -i(vramp)
set discharge_top = $&now

* supply sensitivity at code 512
alter vramp dc = 0.55
alter vsupply dc = 1.08
alter vcode9 dc = 1.08
op
let now = -i(vramp)
set discharge_low = $&now
alter vsupply dc = 1.32
alter vcode9 dc = 1.32
op
let now = -i(vramp)
set discharge_high = $&now
alter vchg dc = 0.9
alter vchgb dc = 0
op
let now = i(vramp)
set charge_high = $&now
alter vsupply dc = 1.08
alter vcode9 dc = 1.08
op
let now = i(vramp)
set charge_low = $&now
alter vsupply dc = $supply
alter vcode9 dc = $supply

* charge current at each code of the carry steps
set codes = ( 0 15 16 255 256 511 512 1023 )
foreach code $codes
  let bit = 0
  while bit < 10
    let level = $supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let now = i(vramp)
  set code$code = $&now
  let now = @n.xdut.xarray_cascode.nsg13_lv_nmos[ids]
  set array$code = $&now
end

let i_charge_ua = $charge_mid * 1e6
let i_discharge_ua = $discharge_mid * 1e6
let charge_supply_pct = 100 * ($charge_high - $charge_low) / $charge_mid
let discharge_supply_pct = 100 * ($discharge_high - $discharge_low) / $discharge_mid
let charge_headroom_pct = 100 * $charge_top / $charge_mid
let discharge_headroom_pct = 100 * $discharge_bottom / $discharge_mid
let charge_bottom_pct = 100 * $charge_bottom / $charge_mid
let discharge_top_pct = 100 * $discharge_top / $discharge_mid
let i_code0_ua = $code0 * 1e6
let i_code15_ua = $code15 * 1e6
let i_code16_ua = $code16 * 1e6
let i_code512_ua = $code512 * 1e6
let i_code1023_ua = $code1023 * 1e6
let lsb = ($code1023 - $code0) / 1023
let step_15_16_na = ($code16 - $code15) * 1e9
let step_15_16_lsb = ($code16 - $code15) / lsb
let step_255_256_lsb = ($code256 - $code255) / lsb
let step_511_512_lsb = ($code512 - $code511) / lsb
let i_bit4_na = ($code16 - $code0) * 1e9
let i_bit4_lsb = ($code16 - $code0) / lsb
let i_bit4_array_na = ($array16 - $array0) * 1e9
let lsb_na = lsb * 1e9
let updown_pct = 200 * ($charge_mid - $discharge_mid) / ($charge_mid + $discharge_mid)
echo "i_charge_ua = $&i_charge_ua"
echo "i_discharge_ua = $&i_discharge_ua"
echo "charge_supply_pct = $&charge_supply_pct"
echo "discharge_supply_pct = $&discharge_supply_pct"
echo "charge_headroom_pct = $&charge_headroom_pct"
echo "discharge_headroom_pct = $&discharge_headroom_pct"
echo "charge_bottom_pct = $&charge_bottom_pct"
echo "discharge_top_pct = $&discharge_top_pct"
echo "i_code0_ua = $&i_code0_ua"
echo "i_code15_ua = $&i_code15_ua"
echo "i_code16_ua = $&i_code16_ua"
echo "i_code512_ua = $&i_code512_ua"
echo "i_code1023_ua = $&i_code1023_ua"
echo "step_15_16_na = $&step_15_16_na"
echo "lsb_na = $&lsb_na"
echo "step_15_16_lsb = $&step_15_16_lsb"
echo "step_255_256_lsb = $&step_255_256_lsb"
echo "step_511_512_lsb = $&step_511_512_lsb"
echo "i_bit4_na = $&i_bit4_na"
echo "i_bit4_lsb = $&i_bit4_lsb"
echo "i_bit4_array_na = $&i_bit4_array_na"
echo "updown_pct = $&updown_pct"
.endc
.end
