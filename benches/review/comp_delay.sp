comparator delay, trip point and current against supply

* supplies, one set for each comparator so that its current can be read
vbias vdd 0 {vdd}
vhigh vdd_high 0 {vdd}
vlow vdd_low 0 {vdd}
vcorner corner 0 {vdd}
rcorner corner 0 1k
vloop_high loop_high_source 0 0.9
rloop_high loop_high_source loop_high 10
vloop_low loop_low_source 0 0.9
rloop_low loop_low_source loop_low 10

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

* high comparator: ramp on inp, ladder tap stand-in on inn
vramp_high ramp_high_source 0 dc 0.76 pwl(0 0.76 4n 0.76 12n 0.844 16n 0.844 24n 0.76 30n 0.76)
rramp_high ramp_high_source ramp_high 100
cramp_high ramp_high 0 2p
vtap_high tap_high_source 0 0.8
rtap_high tap_high_source tap_high 20k
ctap_high tap_high 0 1p
xhigh ramp_high tap_high r vbn loop_high vdd_high 0 lo_comp_high

* low comparator: ladder tap stand-in on inp, ramp on inn
vramp_low ramp_low_source 0 dc 0.34 pwl(0 0.34 4n 0.34 12n 0.256 16n 0.256 24n 0.34 30n 0.34)
rramp_low ramp_low_source ramp_low 100
cramp_low ramp_low 0 2p
vtap_low tap_low_source 0 0.3
rtap_low tap_low_source tap_low 20k
ctap_low tap_low 0 1p
xlow tap_low ramp_low s vbp loop_low vdd_low 0 lo_comp_low

* latch input stand-ins, one nor input each, plus wiring
xload_high_p r_load r loop_high loop_high sg13_lv_pmos w=6u l=0.13u
xload_high_n r_load r 0 0 sg13_lv_nmos w=1.5u l=0.13u
cwire_r r 0 10f
xload_low_p s_load s loop_low loop_low sg13_lv_pmos w=6u l=0.13u
xload_low_n s_load s 0 0 sg13_lv_nmos w=1.5u l=0.13u
cwire_s s 0 10f

.control
set num_threads=1
let supply = vector(3)
let supply[0] = 1.08
let supply[1] = 1.2
let supply[2] = 1.32
let delay_high = vector(3)
let delay_low = vector(3)
let trip_high = vector(3)
let trip_low = vector(3)
let release_high = vector(3)
let release_low = vector(3)
let current_high = vector(3)
let current_low = vector(3)
let pick = vector(1)
let corner_value = vector(1)
let index = 0
while index < 3
  let value = supply[index]
  alter vbias dc = $&value
  alter vhigh dc = $&value
  alter vlow dc = $&value
  save v(ramp_high) v(tap_high) v(r) v(ramp_low) v(tap_low) v(s) i(vhigh) i(vlow) i(vloop_high) i(vloop_low) v(corner)
  tran 5p 30n 0 20p
  * delay from the threshold crossing to out at vloop/2
  meas tran cross_high when v(ramp_high)=v(tap_high) rise=1
  meas tran edge_high when v(r)=0.45 rise=1
  meas tran cross_low when v(ramp_low)=v(tap_low) fall=1
  meas tran edge_low when v(s)=0.45 rise=1
  let delay_high[index] = edge_high - cross_high
  let delay_low[index] = edge_low - cross_low
  * idle current before the ramp
  let supply_high = -i(vhigh) - i(vloop_high)
  let supply_low = -i(vlow) - i(vloop_low)
  meas tran idle_high avg supply_high from=1n to=4n
  meas tran idle_low avg supply_low from=1n to=4n
  let current_high[index] = idle_high
  let current_low[index] = idle_low
  let corner_value[0] = v(corner)[0]
  * static trip points from dc sweeps, up and down
  * a trip is v(inp) - v(inn) at the switch, positive when the ramp overshoots the threshold
  dc vramp_high 0.775 0.825 25u
  meas dc up_high when v(r)=0.45 rise=1
  let trip_high[index] = up_high - 0.8
  dc vramp_high 0.825 0.775 -25u
  meas dc down_high when v(r)=0.45 fall=1
  let release_high[index] = down_high - 0.8
  dc vramp_low 0.325 0.275 -25u
  meas dc up_low when v(s)=0.45 rise=1
  let trip_low[index] = 0.3 - up_low
  dc vramp_low 0.275 0.325 25u
  meas dc down_low when v(s)=0.45 fall=1
  let release_low[index] = 0.3 - down_low
  if abs(value - corner_value) < 1e-3
    let pick[0] = index
  end
  let index = index + 1
end
let delay_high_ns = delay_high[pick] * 1e9
let delay_low_ns = delay_low[pick] * 1e9
let delay_high_push_ps = (vecmax(delay_high) - vecmin(delay_high)) * 1e12
let delay_low_push_ps = (vecmax(delay_low) - vecmin(delay_low)) * 1e12
let trip_high_mv = trip_high[pick] * 1e3
let trip_low_mv = trip_low[pick] * 1e3
let trip_high_push_mv = (vecmax(trip_high) - vecmin(trip_high)) * 1e3
let trip_low_push_mv = (vecmax(trip_low) - vecmin(trip_low)) * 1e3
let hysteresis_high_mv = (trip_high[pick] - release_high[pick]) * 1e3
let hysteresis_low_mv = (trip_low[pick] - release_low[pick]) * 1e3
let i_comp_high_ua = current_high[pick] * 1e6
let i_comp_low_ua = current_low[pick] * 1e6
echo "delay_high_ns = $&delay_high_ns"
echo "delay_low_ns = $&delay_low_ns"
echo "delay_high_push_ps = $&delay_high_push_ps"
echo "delay_low_push_ps = $&delay_low_push_ps"
echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "trip_high_push_mv = $&trip_high_push_mv"
echo "trip_low_push_mv = $&trip_low_push_mv"
echo "hysteresis_high_mv = $&hysteresis_high_mv"
echo "hysteresis_low_mv = $&hysteresis_low_mv"
echo "i_comp_high_ua = $&i_comp_high_ua"
echo "i_comp_low_ua = $&i_comp_low_ua"
print delay_high delay_low trip_high trip_low release_high release_low current_high current_low
.endc
.end
