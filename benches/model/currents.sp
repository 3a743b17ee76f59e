lo ramp currents for each bit and direction, and the comparator trip points
.include $RUN/lo_top_open.sp

* supply and bench references
vsupply vdd 0 {vdd}
iref vdd iref 10u
cref iref 0 1p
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

* steering held at vloop levels through 1 kohm, in place of the latch
vchg chg_drive 0 0.9
vchgb chgb_drive 0 0
rchg chg_drive chg 1k
rchgb chgb_drive chgb 1k

* ramp held by the bench
vramp ramp 0 0.55

* the comparators' ramp inputs follow the ramp for the trip points, and are held at the ramp's middle
* for the currents, since a comparator crossing its trip point inside a sweep costs each point a fresh
* operating point; their inputs are gates, so the ramp current does not depend on them
esense sense_follow 0 ramp 0 1
vsense sense sense_follow 0
xtop iref vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 lo vdd 0 ramp chg chgb vloop s r sense lo_top_open
cmixer lo 0 0.5p

.control
set num_threads=1
op
let now = v(vdd)
set supply = $&now
let now = v(vloop)
set rail = $&now

* trip points, each approached as the ramp approaches it, coarse and then fine
let half = $rail / 2
set threshold = "$&half"
dc vramp 0.38 0.23 -0.005
meas dc coarse_low when v(s)=$threshold rise=1
let edge = coarse_low + 0.005
set from = "$&edge"
let edge = coarse_low - 0.005
set to = "$&edge"
dc vramp $from $to -0.0005
meas dc trip_low when v(s)=$threshold rise=1
set low = "$&trip_low"
dc vramp 0.72 0.87 0.005
meas dc coarse_high when v(r)=$threshold rise=1
let edge = coarse_high - 0.005
set from = "$&edge"
let edge = coarse_high + 0.005
set to = "$&edge"
dc vramp $from $to 0.0005
meas dc trip_high when v(r)=$threshold rise=1
set high = "$&trip_high"
echo "trip_low_v = $low"
echo "trip_high_v = $high"
let spacing = ($high - $low) / 5
set step = "$&spacing"
let edge = $low + 0.01
set window_low = "$&edge"
let edge = $high - 0.01
set window_high = "$&edge"
let spacing = ($high - $low - 0.02) / 5
set window_step = "$&spacing"
echo "window_low_v = $window_low"
echo "window_high_v = $window_high"

* mean inverse current over the ramp at each code, charging then discharging
alter esense gain = 0
let middle = ($low + $high) / 2
alter vsense dc = $&middle
* the characterisation replaces the codes and the window's code with its own
set codes = ( 0 512 )
set window_code = 128
foreach direction charge discharge
  foreach code $codes $window_code
    let bit = 0
    while bit < 10
      let level = $supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
      alter vcode$&bit dc = $&level
      let bit = bit + 1
    end
    dc vramp $low $high $step
    let inverse = mean(1 / abs(i(vramp)))
    echo "inverse $direction $code = $&inverse"
  end
  * the window's code again, over the window that times the ramp, 10 mV inside each trip point
  dc vramp $window_low $window_high $window_step
  let inverse = mean(1 / abs(i(vramp)))
  echo "inverse $direction window = $&inverse"
  * steering to discharge for the second pass
  alter vchg dc = 0
  alter vchgb dc = 0.9
end
.endc
.end
