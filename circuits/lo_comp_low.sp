.subckt lo_comp_low inp inn out vbp vloop vdd vss
* tail from lo_bias, three times the bias diode
xtail1 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
xtail2 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
xtail3 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
* input pair in weak inversion
* the well sits on the common source so that vsg stays below 0.58 V at slow
xinp left inp tail tail sg13_lv_pmos w=10u l=0.3u
xinn right inn tail tail sg13_lv_pmos w=10u l=0.3u
* diode and cross-coupled load
* cross to diode ratio 0.7 gives gain without hysteresis
xloadleft left left vss vss sg13_lv_nmos w=0.5u l=0.2u
xloadright right right vss vss sg13_lv_nmos w=0.5u l=0.2u
xcrossleft left right vss vss sg13_lv_nmos w=0.35u l=0.2u
xcrossright right left vss vss sg13_lv_nmos w=0.35u l=0.2u
* output stage on vloop
* mirrors at about three times the diode current
* the sink is a little narrower than the turn device so that the stage trips slightly early
xsink stage left vss vss sg13_lv_nmos w=1.4u l=0.2u
xturn turn right vss vss sg13_lv_nmos w=1.5u l=0.2u
xturndiode turn turn vloop vloop sg13_lv_pmos w=6u l=0.13u
xpull stage turn vloop vloop sg13_lv_pmos w=6u l=0.13u
* two inverters on vloop
* strong nmos in the first sets a low threshold for the rising stage node
xinv1p middle stage vloop vloop sg13_lv_pmos w=0.3u l=0.13u
xinv1n middle stage vss vss sg13_lv_nmos w=2u l=0.2u
xinv2p out middle vloop vloop sg13_lv_pmos w=2u l=0.13u
xinv2n out middle vss vss sg13_lv_nmos w=1u l=0.13u
.ends
