lo period and ramp window times at one code
.param code=256 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

.tran 100p 1.2u
.control
set num_threads=1
save v(lo) v(xtop.ramp)
run

* four periods after three; the periods have settled by then (design note on bench lengths)
meas tran edge_start when v(lo)=0.5 rise=1
meas tran edge_first when v(lo)=0.5 rise=4
meas tran edge_last when v(lo)=0.5 rise=8

* ramp time across the window, each way; the characterisation sets its ends from the trip points
set window_low = 0.45
set window_high = 0.65
meas tran rise_start when v(xtop.ramp)=$window_low rise=1 td=edge_first
meas tran rise_end when v(xtop.ramp)=$window_high rise=1 td=rise_start
meas tran fall_start when v(xtop.ramp)=$window_high fall=1 td=edge_first
meas tran fall_end when v(xtop.ramp)=$window_low fall=1 td=fall_start
let period_s = (edge_last - edge_first) / 4
let window_rise_s = rise_end - rise_start
let window_fall_s = fall_end - fall_start
echo "period_s = $&period_s"
echo "first_edge_s = $&edge_start"
echo "window_rise_s = $&window_rise_s"
echo "window_fall_s = $&window_fall_s"
.endc
.end
