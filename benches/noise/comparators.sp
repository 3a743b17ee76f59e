comparator input noise at the trip points found by dc sweeps

* ideal threshold sources so that only the comparator noise is counted
vbias vdd 0 {vdd}
vloop loop 0 0.9

* reference stand-in for lo_core
iref vdd vbn 10u
xref vbn vbn 0 0 sg13_lv_nmos w=40u l=34u
icascode vdd vcn 10u
xcascode vcn vcn cascode_foot 0 sg13_lv_nmos w=10u l=1u
xcascode_foot cascode_foot cascode_foot 0 0 sg13_lv_nmos w=40u l=34u
xbias vbn vcn vbp vdd 0 lo_bias

* both comparators, the ramp inputs moved to the trip points below
vramp_high ramp_high 0 dc 0.8 ac 1
vtap_high tap_high 0 0.8
xhigh ramp_high tap_high r vbn loop vdd 0 lo_comp_high
vtap_low tap_low 0 dc 0.3 ac 1
vramp_low ramp_low 0 0.3
xlow tap_low ramp_low s vbp loop vdd 0 lo_comp_low

* latch input stand-ins
xload_high_p r_load r loop loop sg13_lv_pmos w=6u l=0.13u
xload_high_n r_load r 0 0 sg13_lv_nmos w=1.5u l=0.13u
xload_low_p s_load s loop loop sg13_lv_pmos w=6u l=0.13u
xload_low_n s_load s 0 0 sg13_lv_nmos w=1.5u l=0.13u

.control
set num_threads=1

* trip points, where each output crosses half of vloop with the ramp moving toward its threshold
dc vramp_high 0.76 0.84 0.1m
meas dc trip_high when v(r)=0.45 rise=1
let trip_high_mv = (trip_high - 0.8) * 1e3
echo "trip_high_mv = $&trip_high_mv"
set trip_high_v = "$&trip_high"
dc vramp_low 0.34 0.26 -0.1m
meas dc trip_low when v(s)=0.45 rise=1
let trip_low_mv = (0.3 - trip_low) * 1e3
echo "trip_low_mv = $&trip_low_mv"
set trip_low_v = "$&trip_low"
alter vramp_high dc = $trip_high_v
alter vramp_low dc = $trip_low_v

* The first stage's differential output noise over 1 kHz to 10 GHz, divided by its low-frequency gain, is sigma_v.
* The output stage and the inverters are left out.
noise v(xhigh.left,xhigh.right) vramp_high dec 20 1k 10g
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain_high = "$&gain"
setplot next
let sigma_v_high_v = onoise_total / $gain_high
echo "sigma_v_high_v = $&sigma_v_high_v"
noise v(xlow.right,xlow.left) vtap_low dec 20 1k 10g
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain_low = "$&gain"
setplot next
let sigma_v_low_v = onoise_total / $gain_low
echo "sigma_v_low_v = $&sigma_v_low_v"
.endc
.end
