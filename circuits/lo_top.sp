.subckt lo_top iref vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 lo vdd vss
xcore iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 chg chgb ramp vbn vcn vdd vss sum pgate mirror_drain discharge_gate lo_core
xsum_amp sum mirror_drain level pgate pgate discharge_gate discharge_gate vbn vdd vss lo_sum_amp
xladder vref vh vl level vss lo_ladder
xhigh ramp vh r vbn vloop vdd vss lo_comp_high
xlow vl ramp s vbp vloop vdd vss lo_comp_low
xbias vbn vcn vbp vdd vss lo_bias
xlatch s r q qb chg chgb vloop vss lo_latch
xreg vref vbn vloop feedback feedback vdd vss lo_reg
xbuffer q lo vdd vss lo_buffer

* estimated wire loads between the blocks
* lo_core's own wiring, 88 ff of it on the ramp, comes from its extraction; these are the routes outside it
cwire_ramp ramp vss 20f
cwire_vh vh vss 20f
cwire_vl vl vss 20f
cwire_s s vss 10f
cwire_r r vss 10f
cwire_chg chg vss 20f
cwire_chgb chgb vss 20f
cwire_q q vss 10f
cwire_qb qb vss 5f
cwire_vbn vbn vss 50f
cwire_vcn vcn vss 30f
cwire_vbp vbp vss 30f
cwire_sum sum vss 10f
cwire_pgate pgate vss 10f
cwire_mirror_drain mirror_drain vss 10f
cwire_discharge_gate discharge_gate vss 10f
cwire_level level vss 20f
.ends
