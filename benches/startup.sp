lo start-up from a 1 us supply ramp
.param code=512 start_fraction=0 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

.tran 200p 12u
.control
set num_threads=1
save v(lo) v(vdd)
run

* first full swing: above 80 %, below 20 %, above 80 % again
let top = v(vdd)[length(v(vdd))-1]
let level_high = 0.8*top
let level_low = 0.2*top
meas tran swing_high when v(lo)=$&level_high rise=1
meas tran swing_low when v(lo)=$&level_low fall=1 td=$&swing_high
meas tran swing_done when v(lo)=$&level_high rise=1 td=$&swing_low
let time = swing_done*1e6
echo "time_us = $&time"
.endc
.end
