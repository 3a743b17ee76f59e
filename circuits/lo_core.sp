.subckt lo_core iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd vss sum pgate mirror_drain discharge_gate

* reference diode under a stacked cascode diode; both bias gates follow iref only
* 39 um wide, so that each 40 um copy in the comparators and lo_bias carries 10.3 ua and code 512 sits near 9.4 mhz at tt
xreference vbn vbn vss vss sg13_lv_nmos w=39u l=34u
xreference_cascode iref vcn vbn vss sg13_lv_nmos w=20u l=0.5u
* gate line from iref; carries no dc current
xgate_resistor iref vcn vss rppd w=1u l=4u

* pmos cascode bias
* the resistor lowers the cascode gates by its drop, about 27 mV, which flattens the ramp current over supply;
* a longer one squeezes the charge cascode over the ramp's top and overshoot at 1.08 V, and the LO's
* pushing then grows by about 0.13 %/V for each 10 um (design note on the PMOS stacks' headroom)
xbias_sink vcp vbn vss vss sg13_lv_nmos w=40u l=34u
xbias_diode bias_top bias_top vdd vdd sg13_lv_pmos w=1u l=0.3u
xbias_resistor bias_top vcp vss rppd w=1u l=10u

* base source
xbase base_drain vbn vss vss sg13_lv_nmos w=232u l=34u ng=2
xbase_cascode sum vcn base_drain vss sg13_lv_nmos w=60u l=2u

* coarse units are 10 um by 84 um; narrow 34 um units lost current per um at slow against the base fingers
* bits 5 to 9 each have a cascode of their own, so their unit drains stay put whatever the code and the supply;
* only the switch and the dump above the cascode move when the bit changes
* the cascode widths go as the 0.62th power of the bit's current, not in proportion, because a narrower
* device needs about 16 mV more gate-source voltage at one current density; this puts every unit drain
* within 6 mV of bit 9's at every corner
* an off bit dumps its current to vdd, so its units and cascode stay on

* bit 9, 32 coarse units
xunit9_1 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_2 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_3 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_4 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_5 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_6 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_7 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_8 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_9 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_10 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_11 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_12 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_13 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_14 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_15 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_16 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_17 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_18 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_19 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_20 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_21 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_22 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_23 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_24 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_25 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_26 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_27 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_28 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_29 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_30 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_31 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit9_32 unit9 vbn vss vss sg13_lv_nmos w=10u l=84u
xcascode9 bit9 vcn unit9 vss sg13_lv_nmos w=55u l=0.5u
xswitch9 sum code9 bit9 vss sg13_lv_nmos w=32u l=0.13u
xdump9 bit9 code9 vdd vdd sg13_lv_pmos w=4u l=0.13u

* bit 8, 16 coarse units
xunit8_1 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_2 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_3 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_4 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_5 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_6 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_7 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_8 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_9 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_10 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_11 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_12 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_13 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_14 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_15 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit8_16 unit8 vbn vss vss sg13_lv_nmos w=10u l=84u
xcascode8 bit8 vcn unit8 vss sg13_lv_nmos w=35.8u l=0.5u
xswitch8 sum code8 bit8 vss sg13_lv_nmos w=16u l=0.13u
xdump8 bit8 code8 vdd vdd sg13_lv_pmos w=2u l=0.13u

* bit 7, 8 coarse units
xunit7_1 unit7 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit7_2 unit7 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit7_3 unit7 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit7_4 unit7 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit7_5 unit7 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit7_6 unit7 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit7_7 unit7 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit7_8 unit7 vbn vss vss sg13_lv_nmos w=10u l=84u
xcascode7 bit7 vcn unit7 vss sg13_lv_nmos w=23.3u l=0.5u
xswitch7 sum code7 bit7 vss sg13_lv_nmos w=8u l=0.13u
xdump7 bit7 code7 vdd vdd sg13_lv_pmos w=1u l=0.13u

* bit 6, 4 coarse units
xunit6_1 unit6 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit6_2 unit6 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit6_3 unit6 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit6_4 unit6 vbn vss vss sg13_lv_nmos w=10u l=84u
xcascode6 bit6 vcn unit6 vss sg13_lv_nmos w=15.2u l=0.5u
xswitch6 sum code6 bit6 vss sg13_lv_nmos w=4u l=0.13u
xdump6 bit6 code6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* bit 5, 2 coarse units
xunit5_1 unit5 vbn vss vss sg13_lv_nmos w=10u l=84u
xunit5_2 unit5 vbn vss vss sg13_lv_nmos w=10u l=84u
xcascode5 bit5 vcn unit5 vss sg13_lv_nmos w=9.9u l=0.5u
xswitch5 sum code5 bit5 vss sg13_lv_nmos w=2u l=0.13u
xdump5 bit5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* bit 4 and the fine bits share one cascode; the node moves with at most two units of current
* a capacitor from code4 to vbn returns the overlap charge that the falling unit drain takes when the bit turns on
xarray_cascode sum vcn array vss sg13_lv_nmos w=7.5u l=0.5u

* bit 4, 1 coarse unit
xunit4_1 unit4 vbn vss vss sg13_lv_nmos w=10u l=84u
xswitch4 array code4 unit4 vss sg13_lv_nmos w=0.5u l=0.13u
xdump4 unit4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcancel4 code4 vbn cap_cmim w=1.64u l=1.64u

* fine diode fed by one coarse unit through a pmos turn-around
* the feed unit's cascode holds its drain near the array node
xunit_fine fine_feed vbn vss vss sg13_lv_nmos w=10u l=84u
xfeed_cascode fine_pgate vcn fine_feed vss sg13_lv_nmos w=2u l=2u
xturn_diode fine_pgate fine_pgate vdd vdd sg13_lv_pmos w=4u l=8u
xturn_source fine_gate fine_pgate vdd vdd sg13_lv_pmos w=4u l=8u

* fine diode and bits are coarse units, so the fine full scale tracks the unit at every corner;
* the diode is four units in parallel and the small bits are units in series
* the fine bits have no dump: an off fine bit's drain falls towards vss, and what its turning on takes from
* fine_gate moves the frequency by less than 0.002 %
xfine_diode1 fine_gate fine_gate vss vss sg13_lv_nmos w=10u l=84u
xfine_diode2 fine_gate fine_gate vss vss sg13_lv_nmos w=10u l=84u
xfine_diode3 fine_gate fine_gate vss vss sg13_lv_nmos w=10u l=84u
xfine_diode4 fine_gate fine_gate vss vss sg13_lv_nmos w=10u l=84u

* bit 3, two units in parallel
xfine3_1 unit3 fine_gate vss vss sg13_lv_nmos w=10u l=84u
xfine3_2 unit3 fine_gate vss vss sg13_lv_nmos w=10u l=84u
xswitch3 array code3 unit3 vss sg13_lv_nmos w=0.5u l=0.13u

* bit 2, one unit
xfine2 unit2 fine_gate vss vss sg13_lv_nmos w=10u l=84u
xswitch2 array code2 unit2 vss sg13_lv_nmos w=0.5u l=0.13u

* bit 1, two units in series
xfine1_1 unit1 fine_gate fine1_1 vss sg13_lv_nmos w=10u l=84u
xfine1_2 fine1_1 fine_gate vss vss sg13_lv_nmos w=10u l=84u
xswitch1 array code1 unit1 vss sg13_lv_nmos w=0.5u l=0.13u

* bit 0, four units in series
xfine0_1 unit0 fine_gate fine0_1 vss sg13_lv_nmos w=10u l=84u
xfine0_2 fine0_1 fine_gate fine0_2 vss sg13_lv_nmos w=10u l=84u
xfine0_3 fine0_2 fine_gate fine0_3 vss sg13_lv_nmos w=10u l=84u
xfine0_4 fine0_3 fine_gate vss vss sg13_lv_nmos w=10u l=84u
xswitch0 array code0 unit0 vss sg13_lv_nmos w=0.5u l=0.13u

* sum mirror, divides by four, wide-swing cascoded
* pmos fingers stay at 20 um; wider single fingers show a higher threshold in the kit model
* charge and mirror sources have 40 um2 of gate each, for the duty cycle under mismatch
xsum_source sum_mid pgate vdd vdd sg13_lv_pmos w=160u l=1u ng=8
xsum_cascode sum vcp sum_mid vdd sg13_lv_pmos w=80u l=0.3u ng=4
xcharge_source charge_mid pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=2
xcharge_cascode ramp vcp charge_mid vdd sg13_lv_pmos w=20u l=0.3u
xmirror_source mirror_mid pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=2
xmirror_cascode mirror_drain vcp mirror_mid vdd sg13_lv_pmos w=20u l=0.3u

* charge steering
* there is no charge switch. The charge source feeds the ramp all the time and the discharge side sinks
* twice its current, so the charge source and cascode keep the whole headroom at the ramp top, and a droop
* of the charge current there lengthens the rise as much as it shortens the fall.

* discharge cascode bias
* a narrow diode and a resistor above the cascodes' gate-source voltage put the discharge diode and sources
* at 0.18 to 0.25 V of drain at slow and 0.24 to 0.3 V at fast, rising with temperature as their saturation voltage does
xdischarge_bias_source discharge_bias bias_top vdd vdd sg13_lv_pmos w=1u l=1.2u
xdischarge_bias_diode discharge_bias discharge_bias discharge_foot vss sg13_lv_nmos w=2u l=4u
xdischarge_bias_resistor discharge_foot vss vss rppd w=1u l=40u

* discharge diode, cascoded
* lo_sum_amp drives its gate so that the mirror drain stays at the level tap whatever the current
xdischarge_diode discharge_mid discharge_gate vss vss sg13_lv_nmos w=40u l=4u
xdischarge_diode_cascode mirror_drain discharge_bias discharge_mid vss sg13_lv_nmos w=40u l=1u

* discharge source and steering
* two copies of the diode, so twice the charge current
xdischarge_source1 steer_common discharge_gate vss vss sg13_lv_nmos w=40u l=4u
xdischarge_source2 steer_common discharge_gate vss vss sg13_lv_nmos w=40u l=4u
xsteer_discharge discharge_ramp chgb steer_common vss sg13_lv_nmos w=24u l=0.13u
xsteer_discharge_dump discharge_dump chg steer_common vss sg13_lv_nmos w=24u l=0.13u
xdischarge_cascode ramp discharge_bias discharge_ramp vss sg13_lv_nmos w=80u l=1u ng=2
xdischarge_cascode_dump vdd discharge_bias discharge_dump vss sg13_lv_nmos w=80u l=1u ng=2

* ramp capacitor in four equal parts
xramp_cap1 ramp vss cap_cmim w=18.26u l=18.26u
xramp_cap2 ramp vss cap_cmim w=18.26u l=18.26u
xramp_cap3 ramp vss cap_cmim w=18.26u l=18.26u
xramp_cap4 ramp vss cap_cmim w=18.26u l=18.26u

.ends
