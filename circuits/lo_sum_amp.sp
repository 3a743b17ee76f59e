.subckt lo_sum_amp sum mirror_drain pgate vbn vdd vss
* holds lo_core's sum node at the mirror drain, near the ramp mean, by driving the pmos gate line;
* the array drains and the mirror's input then sit at ground-referred levels like the outputs
xtail tail vbn vss vss sg13_lv_nmos w=20u l=34u  $ about 4 ua
xsense mirror sum tail vss sg13_lv_nmos w=4u l=2u
xreference pgate mirror_drain tail vss sg13_lv_nmos w=4u l=2u
xdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
xload pgate mirror vdd vdd sg13_lv_pmos w=4u l=1u

* miller capacitor across the pmos input stage
xmiller pgate sum cap_cmim w=14u l=14u  $ about 0.3 pf
.ends
