lo frequency at codes 0 and 1023
.param code=0 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

.control
set num_threads=1
save v(lo)

* eight periods after three, long enough for 5.5 MHz at code 0
tran 200p 2.3u
meas tran edge_first when v(lo)=0.5 rise=4
meas tran edge_last when v(lo)=0.5 rise=12
let freq = 8/(edge_last - edge_first)/1e6
echo "freq_code0_mhz = $&freq"

alterparam code=1023
reset
tran 200p 1.3u
meas tran edge_first when v(lo)=0.5 rise=4
meas tran edge_last when v(lo)=0.5 rise=12
let freq = 8/(edge_last - edge_first)/1e6
echo "freq_code1023_mhz = $&freq"
.endc
.end
