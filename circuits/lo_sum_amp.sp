.subckt lo_sum_amp sum mirror_drain level drive pgate hold discharge_gate vbn vdd vss
* holds lo_core's sum node at the level tap by driving the pmos gate line
* resistor tail, 2 to 4 ua over the corners
xtail tail vss vss rppd w=1u l=230u
xsense mirror sum tail vss sg13_lv_nmos w=10u l=2u
xreference drive level tail vss sg13_lv_nmos w=10u l=2u
xdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u
xload drive mirror vdd vdd sg13_lv_pmos w=4u l=1u

* miller capacitor across the pmos input stage
* drive and pgate are one net in lo_top; the loop-gain bench breaks it between them, where every loop through the amplifier passes
xmiller pgate sum cap_cmim w=26u l=26u  $ about 1 pf, for margin at fast and code 0

* holds the mirror drain at the level tap by driving lo_core's discharge diode gate
* a pmos pair with an nmos mirror, so that the output reaches the diode's gate voltage, 0.15 V at fast
* the tail copies the sum mirror's gate, 0.7 to 1.1 ua; hold and discharge_gate are one net in lo_top
xhold_tail hold_tail pgate vdd vdd sg13_lv_pmos w=1u l=1u
xhold_sense hold_mirror mirror_drain hold_tail hold_tail sg13_lv_pmos w=20u l=1u
xhold_reference hold level hold_tail hold_tail sg13_lv_pmos w=20u l=1u
xhold_diode hold_mirror hold_mirror vss vss sg13_lv_nmos w=4u l=1u
xhold_load hold hold_mirror vss vss sg13_lv_nmos w=4u l=1u

* miller capacitor across the discharge diode; the gates of the diode and both sources make the
* second pole slow, so the loop crosses near 1 mhz
xhold_miller discharge_gate mirror_drain cap_cmim w=35u l=35u
.ends
