comparator noise at the trip point and the phase noise estimate
.param code=512 start_fraction=1 ripple_amplitude=0
.include $ROOT/circuits/lo_top.sp
.include $ROOT/benches/lo_sources.inc

* whole lo for the corner's own frequency and ramp slopes
.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

* comparators alone, inputs from ideal sources so that only their own noise is counted
* the inputs start clear of the trip points, where the operating point does not converge
vloop loop 0 0.9
iref_stand vdd vbn_stand 10u
xref_stand vbn_stand vbn_stand 0 0 sg13_lv_nmos w=40u l=34u
icascode_stand vdd vcn_stand 10u
xcascode_stand vcn_stand vcn_stand cascode_foot 0 sg13_lv_nmos w=10u l=1u
xcascode_foot cascode_foot cascode_foot 0 0 sg13_lv_nmos w=40u l=34u
xbias_stand vbn_stand vcn_stand vbp_stand vdd 0 lo_bias
vramp_high ramp_high 0 dc 0.7 ac 1
vtap_high tap_high 0 0.8
xhigh ramp_high tap_high r_stand vbn_stand loop vdd 0 lo_comp_high
vtap_low tap_low 0 dc 0.2 ac 1
vramp_low ramp_low 0 0.3
xlow tap_low ramp_low s_stand vbp_stand loop vdd 0 lo_comp_low

* latch input stand-ins
xload_high_p r_load r_stand loop loop sg13_lv_pmos w=6u l=0.13u
xload_high_n r_load r_stand 0 0 sg13_lv_nmos w=1.5u l=0.13u
xload_low_p s_load s_stand loop loop sg13_lv_pmos w=6u l=0.13u
xload_low_n s_load s_stand 0 0 sg13_lv_nmos w=1.5u l=0.13u

.control
set num_threads=1

* frequency and ramp slope at each threshold, 6 periods after 4
save v(lo) v(xtop.ramp) v(xtop.vh) v(xtop.vl)
tran 20p 1.3u
meas tran edge_first when v(lo)=0.5 rise=4
meas tran edge_last when v(lo)=0.5 rise=10
meas tran level_high avg v(xtop.vh) from=0.5u to=1.3u
meas tran level_low avg v(xtop.vl) from=0.5u to=1.3u
let f0 = 6 / (edge_last - edge_first)
set f0_value = "$&f0"
* slopes over 40 mV just short of each threshold, on the last ramp of the run
let upper_start = level_high - 0.05
let upper_stop = level_high - 0.01
let lower_start = level_low + 0.05
let lower_stop = level_low + 0.01
meas tran up_start when v(xtop.ramp)=$&upper_start rise=last
meas tran up_stop when v(xtop.ramp)=$&upper_stop rise=last
meas tran down_start when v(xtop.ramp)=$&lower_start fall=last
meas tran down_stop when v(xtop.ramp)=$&lower_stop fall=last
let slope = 0.04 / (up_stop - up_start)
set slope_high = "$&slope"
let slope = 0.04 / (down_stop - down_start)
set slope_low = "$&slope"

* trip points from dc sweeps, output at half of vloop
dc vramp_high 0.76 0.84 0.1m
meas dc trip_high when v(r_stand)=0.45 rise=1
set bias_high = "$&trip_high"
dc vtap_low 0.26 0.34 0.1m
meas dc trip_low when v(s_stand)=0.45 rise=1
set bias_low = "$&trip_low"

* each comparator's input noise at its trip point
* its first stage's differential output noise over 1 khz to 10 ghz, divided by the low-frequency gain
alter vramp_high dc = $bias_high
alter vtap_low dc = $bias_low
noise v(xhigh.left,xhigh.right) vramp_high dec 20 1k 10g
let sigma = noise2.onoise_total / (noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])
set sigma_high = "$&sigma"
noise v(xlow.right,xlow.left) vtap_low dec 20 1k 10g
let sigma = noise4.onoise_total / (noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0])
set sigma_low = "$&sigma"

* a trip error moves the turn-around and lengthens the next ramp, hence the factor of 2 on each
let sigma_t = 2 * sqrt(($sigma_high / $slope_high)^2 + ($sigma_low / $slope_low)^2)
let pn_10k_dbc_hz = 10 * log10($f0_value^3 * sigma_t^2 / 1e8)
let f0_mhz = $f0_value / 1e6
let slope_high_mv_per_ns = $slope_high / 1e6
let slope_low_mv_per_ns = $slope_low / 1e6
let sigma_v_high_uv = $sigma_high * 1e6
let sigma_v_low_uv = $sigma_low * 1e6
let sigma_t_fs = sigma_t * 1e15
echo "f0_mhz = $&f0_mhz"
echo "slope_high_mv_per_ns = $&slope_high_mv_per_ns"
echo "slope_low_mv_per_ns = $&slope_low_mv_per_ns"
echo "ramp_at_high_trip_v = $bias_high"
echo "tap_at_low_trip_v = $bias_low"
echo "sigma_v_high_uv = $&sigma_v_high_uv"
echo "sigma_v_low_uv = $&sigma_v_low_uv"
echo "sigma_t_fs = $&sigma_t_fs"
echo "pn_10k_dbc_hz = $&pn_10k_dbc_hz"
.endc
.end
