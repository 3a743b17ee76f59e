lo supply current at code 512
.param code=512 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

.tran 200p 0.95u
.control
set num_threads=1
save v(lo) i(vsupply) i(vreference)
run
meas tran edge_first when v(lo)=0.5 rise=3
meas tran edge_last when v(lo)=0.5 rise=8
meas tran supply_mean avg i(vsupply) from=edge_first to=edge_last
meas tran reference_mean avg i(vreference) from=edge_first to=edge_last
let current = -supply_mean*1e6
let reference = -reference_mean*1e6
echo "current_ua = $&current"
echo "vref_current_ua = $&reference"
.endc
.end
