lo frequency at code 512
.param code=512 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

* start charging from just above the low threshold
.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

.tran 200p 3.8u
.control
set num_threads=1
save v(lo)
run

* 20 periods after four, once vloop has settled from the start
meas tran edge_first when v(lo)=0.5 rise=5
meas tran edge_last when v(lo)=0.5 rise=25
let freq = 20/(edge_last - edge_first)/1e6
echo "freq_mhz = $&freq"
.endc
.end
