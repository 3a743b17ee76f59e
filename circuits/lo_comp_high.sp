.subckt lo_comp_high inp inn out vbn vloop vdd vss
* tail, two reference units
* same geometry as the core's reference diode, 10 uA each
xtail1 tail vbn vss vss sg13_lv_nmos w=40u l=34u
xtail2 tail vbn vss vss sg13_lv_nmos w=40u l=34u
* input pair
* narrow pair for a high vgs, which keeps its drains clear of triode at 1.08 V
xinp left inp tail vss sg13_lv_nmos w=3u l=0.3u
xinn right inn tail vss sg13_lv_nmos w=3u l=0.3u
* diode and cross-coupled load
* cross to diode ratio 0.24 gives gain without hysteresis
xloadleft left left vdd vdd sg13_lv_pmos w=2.5u l=0.2u
xloadright right right vdd vdd sg13_lv_pmos w=2.5u l=0.2u
xcrossleft left right vdd vdd sg13_lv_pmos w=0.6u l=0.2u
xcrossright right left vdd vdd sg13_lv_pmos w=0.6u l=0.2u
* output stage on vdd
* mirrors at 1.6 times the diode current
xpull stage left vdd vdd sg13_lv_pmos w=4u l=0.2u
xturn turn right vdd vdd sg13_lv_pmos w=4u l=0.2u
xturndiode turn turn vss vss sg13_lv_nmos w=0.5u l=0.5u
xsink stage turn vss vss sg13_lv_nmos w=0.5u l=0.5u
* two inverters on vloop
* strong nmos in the first sets a low threshold for the rising stage node
xinv1p middle stage vloop vloop sg13_lv_pmos w=0.3u l=0.13u
xinv1n middle stage vss vss sg13_lv_nmos w=2u l=0.2u
xinv2p out middle vloop vloop sg13_lv_pmos w=2u l=0.13u
xinv2n out middle vss vss sg13_lv_nmos w=1u l=0.13u
.ends
