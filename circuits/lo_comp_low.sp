.subckt lo_comp_low inp inn out vbp vloop vdd vss
* tail from lo_bias, six times the bias diode
xtail1 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
xtail2 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
xtail3 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
xtail4 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
xtail5 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
xtail6 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u
* input pair in weak inversion
* the well sits on the common source so that vsg stays below 0.58 V at slow
xinp left inp tail tail sg13_lv_pmos w=20u l=0.5u
xinn right inn tail tail sg13_lv_pmos w=20u l=0.5u
* diode and cross-coupled load
* long loads for offset; a cross to diode ratio of 0.5 keeps them fast enough
xloadleft left left vss vss sg13_lv_nmos w=2u l=1u
xloadright right right vss vss sg13_lv_nmos w=2u l=1u
xcrossleft left right vss vss sg13_lv_nmos w=1.0u l=1u
xcrossright right left vss vss sg13_lv_nmos w=1.0u l=1u
* output stage on vloop
* mirrors at about 1.3 to 1.5 times the diode current
* the sink is narrower than the turn device, so the stage trips about 5 mV early and the delay stays near 2 ns at slow
xsink stage left vss vss sg13_lv_nmos w=2.5u l=1u
xturn turn right vss vss sg13_lv_nmos w=3u l=1u
xturndiode turn turn vloop vloop sg13_lv_pmos w=6u l=0.5u
xpull stage turn vloop vloop sg13_lv_pmos w=6u l=0.5u
* two inverters on vloop
* strong nmos in the first sets a low threshold for the rising stage node
xinv1p middle stage vloop vloop sg13_lv_pmos w=0.3u l=0.13u
xinv1n middle stage vss vss sg13_lv_nmos w=3u l=0.2u
xinv2p out middle vloop vloop sg13_lv_pmos w=4u l=0.13u
xinv2n out middle vss vss sg13_lv_nmos w=2u l=0.13u
.ends
