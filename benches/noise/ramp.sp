lo frequency and ramp slopes at the thresholds, code 512
.param code=512 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

.tran 100p 1.6u
.control
set num_threads=1
save v(lo) v(xtop.ramp) v(xtop.vh) v(xtop.vl)
run

* five periods after eight, once vloop has settled
meas tran edge_first when v(lo)=0.5 rise=8
meas tran edge_last when v(lo)=0.5 rise=13
meas tran level_high avg v(xtop.vh) from=edge_first to=edge_last
meas tran level_low avg v(xtop.vl) from=edge_first to=edge_last

* slopes over the last 60 mV before each trip
let high_start = level_high - 0.07
let high_end = level_high - 0.01
let low_start = level_low + 0.07
let low_end = level_low + 0.01
meas tran rise_start when v(xtop.ramp)=$&high_start rise=1 td=edge_first
meas tran rise_end when v(xtop.ramp)=$&high_end rise=1 td=rise_start
meas tran fall_start when v(xtop.ramp)=$&low_start fall=1 td=edge_first
meas tran fall_end when v(xtop.ramp)=$&low_end fall=1 td=fall_start
let frequency_hz = 5/(edge_last - edge_first)
let slope_high_v_per_s = 0.06/(rise_end - rise_start)
let slope_low_v_per_s = 0.06/(fall_end - fall_start)
echo "frequency_hz = $&frequency_hz"
echo "slope_high_v_per_s = $&slope_high_v_per_s"
echo "slope_low_v_per_s = $&slope_low_v_per_s"
.endc
.end
