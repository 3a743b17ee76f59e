lo frequency at codes 0 and 1023
.param code=0 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

.tran 50p 1.4u
.control
set num_threads=1
save v(lo)
run
meas tran edge_first when v(lo)=0.5 rise=3
meas tran edge_last when v(lo)=0.5 rise=11
if (edge_last > edge_first)
  let freq = 8/(edge_last - edge_first)/1e6
  echo "freq_code0_mhz = $&freq"
end
alterparam code=1023
reset
run
meas tran edge_first when v(lo)=0.5 rise=3
meas tran edge_last when v(lo)=0.5 rise=11
if (edge_last > edge_first)
  let freq = 8/(edge_last - edge_first)/1e6
  echo "freq_code1023_mhz = $&freq"
end
.endc
.end
