.subckt lo_bias vbn vcn vbp vdd vss
* 10.3 uA from the core reference, cascoded
* a 40 um copy of the core's 39 um reference diode
xmirror drain vbn vss vss sg13_lv_nmos w=40u l=34u
xcascode vbp vcn drain vss sg13_lv_nmos w=10u l=1u
* diode for the tail of lo_comp_low
* long channel so that the tail current barely follows its drain at 0.2 V
xdiode vbp vbp vdd vdd sg13_lv_pmos w=10u l=2u
.ends
