.subckt lo_sum_amp sum mirror_drain drive pgate vbn vdd vss
* holds lo_core's sum node at the mirror drain, near the ramp mean, by driving the pmos gate line;
* the array drains and the mirror's input then sit at ground-referred levels like the outputs
xtail tail vbn vss vss sg13_lv_nmos w=20u l=34u  $ about 4 ua
xsense mirror sum tail vss sg13_lv_nmos w=4u l=2u
xreference drive mirror_drain tail vss sg13_lv_nmos w=4u l=2u
xdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
xload drive mirror vdd vdd sg13_lv_pmos w=4u l=1u

* miller capacitor across the pmos input stage
* drive and pgate are one net in lo_top; the loop-gain bench breaks it between them, where every loop through the amplifier passes
xmiller pgate sum cap_cmim w=26u l=26u  $ about 1 pf, for margin at fast and code 0
.ends
