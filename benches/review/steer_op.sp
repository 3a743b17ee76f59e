lo_core steering operating points

* supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 10u
vreference reference 0 1.0
rreference reference vref 100

* code inputs at vdd levels through 1 kohm
vcode0 code0_drive 0 0
vcode1 code1_drive 0 0
vcode2 code2_drive 0 0
vcode3 code3_drive 0 0
vcode4 code4_drive 0 0
vcode5 code5_drive 0 0
vcode6 code6_drive 0 0
vcode7 code7_drive 0 0
vcode8 code8_drive 0 0
vcode9 code9_drive 0 {vdd}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k
rcode5 code5_drive code5 1k
rcode6 code6_drive code6 1k
rcode7 code7_drive code7 1k
rcode8 code8_drive code8 1k
rcode9 code9_drive code9 1k

* steering inputs at vloop levels through 1 kohm
vchg chg_drive 0 0.9
vchgb chgb_drive 0 0
rchg chg_drive chg 1k
rchgb chgb_drive chgb 1k

* ramp held at either end of its swing, overshoot included
vramp ramp 0 0.3

xdut iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd 0 sum pgate mirror_drain discharge_gate lo_core
xsum_amp sum mirror_drain level pgate pgate discharge_gate discharge_gate vbn vdd 0 lo_sum_amp
xladder vref vh vl level 0 lo_ladder

* gate loads standing in for the bias users
xload_vbn 0 vbn 0 0 sg13_lv_nmos w=40u l=34u
xload_vcn 0 vcn 0 0 sg13_lv_nmos w=10u l=0.5u

.control
set num_threads=1
save v(ramp) i(vramp)

* discharging, ramp at the bottom
alter vchg dc = 0
alter vchgb dc = 0.9
alter vramp dc = 0.27
op
let now = @n.xdut.xsteer_discharge.nsg13_lv_nmos[vgt]
set n_on = $&now
let now = @n.xdut.xsteer_discharge_dump.nsg13_lv_nmos[vgt]
set n_off = $&now
let now = @n.xdut.xdischarge_source1.nsg13_lv_nmos[vds]
set discharge_source_vds = $&now
let now = @n.xdut.xsteer_discharge.nsg13_lv_nmos[vds]
set discharge_switch_vds = $&now
let now = @n.xdut.xdischarge_cascode.nsg13_lv_nmos[vds]
set discharge_cascode_vds = $&now
let now = @n.xdut.xdischarge_cascode.nsg13_lv_nmos[gm] / @n.xdut.xdischarge_cascode.nsg13_lv_nmos[gds]
set discharge_cascode_gain = $&now
let now = -i(vramp)
set discharge_bottom = $&now
alter vramp dc = 0.55
op
let now = -i(vramp)
set discharge_middle = $&now

* charging, ramp at the top
alter vchg dc = 0.9
alter vchgb dc = 0
alter vramp dc = 0.81
op
let now = @n.xdut.xcharge_source.nsg13_lv_pmos[vds]
set charge_source_vds = $&now
let now = @n.xdut.xcharge_cascode.nsg13_lv_pmos[vds]
set charge_cascode_vds = $&now
let now = @n.xdut.xcharge_cascode.nsg13_lv_pmos[gm] / @n.xdut.xcharge_cascode.nsg13_lv_pmos[gds]
set charge_cascode_gain = $&now
let now = i(vramp)
set charge_top = $&now
alter vramp dc = 0.55
op
let now = i(vramp)
set charge_middle = $&now

let discharge_bottom_pct = 100 * $discharge_bottom / $discharge_middle
let charge_top_pct = 100 * $charge_top / $charge_middle
echo "steer_n_on_vov = $n_on"
echo "steer_n_off_vov = $n_off"
echo "discharge_source_vds_v = $discharge_source_vds"
echo "discharge_switch_vds_v = $discharge_switch_vds"
echo "discharge_cascode_vds_v = $discharge_cascode_vds"
echo "discharge_cascode_gain = $discharge_cascode_gain"
echo "discharge_bottom_pct = $&discharge_bottom_pct"
echo "charge_source_vds_v = $charge_source_vds"
echo "charge_cascode_vds_v = $charge_cascode_vds"
echo "charge_cascode_gain = $charge_cascode_gain"
echo "charge_top_pct = $&charge_top_pct"
.endc
.end
