.subckt lo_comp_high inp inn out vbn vloop vdd vss
* tail, eight reference units
* copies of the core's reference diode at 40 um, 10.3 uA each; the current keeps the larger devices fast
xtail1 tail vbn vss vss sg13_lv_nmos w=40u l=34u
xtail2 tail vbn vss vss sg13_lv_nmos w=40u l=34u
xtail3 tail vbn vss vss sg13_lv_nmos w=40u l=34u
xtail4 tail vbn vss vss sg13_lv_nmos w=40u l=34u
xtail5 tail vbn vss vss sg13_lv_nmos w=40u l=34u
xtail6 tail vbn vss vss sg13_lv_nmos w=40u l=34u
xtail7 tail vbn vss vss sg13_lv_nmos w=40u l=34u
xtail8 tail vbn vss vss sg13_lv_nmos w=40u l=34u
* input pair
* long enough for a high vgs, which keeps its drains clear of triode at 1.08 V, and about 1.3 mV of offset a device
xinp left inp tail vss sg13_lv_nmos w=12u l=0.8u
xinn right inn tail vss sg13_lv_nmos w=12u l=0.8u
* diode and cross-coupled load
* cross to diode ratio 0.24 gives gain without hysteresis
xloadleft left left vdd vdd sg13_lv_pmos w=10u l=0.2u
xloadright right right vdd vdd sg13_lv_pmos w=10u l=0.2u
xcrossleft left right vdd vdd sg13_lv_pmos w=2.4u l=0.2u
xcrossright right left vdd vdd sg13_lv_pmos w=2.4u l=0.2u
* output stage on vdd
* mirrors at 1.6 times the diode current
xpull stage left vdd vdd sg13_lv_pmos w=16u l=0.2u
xturn turn right vdd vdd sg13_lv_pmos w=16u l=0.2u
xturndiode turn turn vss vss sg13_lv_nmos w=3u l=0.75u  $ larger turn-around devices moved the delay more over supply
xsink stage turn vss vss sg13_lv_nmos w=3u l=0.75u
* two inverters on vloop
* strong nmos in the first sets a low threshold for the rising stage node
xinv1p middle stage vloop vloop sg13_lv_pmos w=0.3u l=0.13u
xinv1n middle stage vss vss sg13_lv_nmos w=2u l=0.2u
xinv2p out middle vloop vloop sg13_lv_pmos w=2u l=0.13u
xinv2n out middle vss vss sg13_lv_nmos w=1u l=0.13u
.ends
