comparator noise at the trip point and the phase noise estimate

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

* both comparators with both inputs at the threshold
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
* The estimate takes the first stage's differential output, where the loads hold the stage balanced.
* Its output noise integrated over 1 kHz to 10 GHz (in V rms), divided by the low-frequency gain, is sigma_v.
* This is an estimate from .noise; the output stage and the inverters are left out.
noise v(xhigh.left,xhigh.right) vramp_high dec 20 1k 10g
setplot noise1
let gain_high = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let sigma_high = onoise_total / noise1.gain_high
noise v(xlow.right,xlow.left) vtap_low dec 20 1k 10g
setplot noise3
let gain_low = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise4
let sigma_low = onoise_total / noise3.gain_low
let sigma_v_high_uv = noise2.sigma_high * 1e6
let sigma_v_low_uv = sigma_low * 1e6
* ramp slope at code 512 from the plan: 22 uA into 2 pF plus 0.1 pF of wiring
let slope = 22e-6 / 2.1e-12
let sigma_v = sqrt((noise2.sigma_high^2 + sigma_low^2) / 2)
* a trip error moves the turn-around and lengthens the next ramp, hence 2*sqrt(2)
let sigma_t = 2 * sqrt(2) * sigma_v / slope
let f0 = 9.58e6
let pn_10k_dbc_hz = 10 * log10(f0^3 * sigma_t^2 / 1e8)
echo "sigma_v_high_uv = $&sigma_v_high_uv"
echo "sigma_v_low_uv = $&sigma_v_low_uv"
echo "pn_10k_dbc_hz = $&pn_10k_dbc_hz"
.endc
.end
