lo pushing at code 512 over 1.08 to 1.32 V
.param code=512 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

.tran 50p 2.0u
.control
set num_threads=1
save v(lo)

* one run a supply, 12 periods after 3; vloop has settled by then (design note on bench lengths)
foreach supply 1.08 1.2 1.32
  alterparam vdd=$supply
  reset
  run
  meas tran edge_first when v(lo)=0.5 rise=4
  meas tran edge_last when v(lo)=0.5 rise=16
  let freq = 12/(edge_last - edge_first)/1e6
  echo "supply $supply V: $&freq MHz"
  set freq_$supply = "$&freq"
end

let freq_low = $freq_1.08
let freq_mid = $freq_1.2
let freq_high = $freq_1.32
let slope_low = 100*abs(freq_mid - freq_low)/freq_mid/0.12
let slope_high = 100*abs(freq_high - freq_mid)/freq_mid/0.12
let pushing = slope_low
if slope_high > slope_low
  let pushing = slope_high
end
echo "freq_low_mhz = $&freq_low"
echo "freq_mid_mhz = $&freq_mid"
echo "freq_high_mhz = $&freq_high"
echo "pushing_pct_per_v = $&pushing"
.endc
.end
