lo duty cycle at code 512
.param code=512 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

.tran 50p 1.1u
.control
set num_threads=1
save v(lo)
run
wrdata lo.txt v(lo)
.endc
.end
