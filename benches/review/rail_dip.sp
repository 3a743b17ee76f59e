lo loop rail and buffer rail dips at the turn-arounds
.param code=512 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc
.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0
.tran 20p 1.6u
.control
set num_threads=1
save v(lo) v(xtop.vloop) v(xtop.xbuffer.rail)
run
meas tran edge_first when v(lo)=0.5 rise=8
meas tran edge_last when v(lo)=0.5 rise=13
meas tran vloop_mean avg v(xtop.vloop) from=edge_first to=edge_last
meas tran vloop_min min v(xtop.vloop) from=edge_first to=edge_last
meas tran vloop_max max v(xtop.vloop) from=edge_first to=edge_last
meas tran rail_mean avg v(xtop.xbuffer.rail) from=edge_first to=edge_last
meas tran rail_min min v(xtop.xbuffer.rail) from=edge_first to=edge_last
let freq = 5/(edge_last - edge_first)/1e6
let vloop_dip_mv = (vloop_mean - vloop_min)*1e3
let vloop_peak_mv = (vloop_max - vloop_mean)*1e3
let rail_dip_mv = (rail_mean - rail_min)*1e3
echo "freq_mhz = $&freq"
echo "vloop_dip_mv = $&vloop_dip_mv"
echo "vloop_peak_mv = $&vloop_peak_mv"
echo "rail_dip_mv = $&rail_dip_mv"
.endc
.end
