.subckt lo_buffer in lo vdd vss
* rail filter
xres vdd rail vss rppd w=2u l=46u ; 6 kohm
* pmos decoupling, since an nmos one leaks about ten times more gate current at 1.32 v and 125 c
xdec rail vss rail rail sg13_lv_pmos w=100u l=60u ; about 73 pf, rc about 440 ns
* first stage, weak pmos since its gate only reaches 0.9 v
xp1 a1 in rail rail sg13_lv_pmos w=1u l=0.3u
xn1 a1 in vss vss sg13_lv_nmos w=1u l=0.13u
* taper to the mixer load
xp2 a2 a1 rail rail sg13_lv_pmos w=2u l=0.13u
xn2 a2 a1 vss vss sg13_lv_nmos w=1u l=0.13u
xp3 a3 a2 rail rail sg13_lv_pmos w=6u l=0.13u
xn3 a3 a2 vss vss sg13_lv_nmos w=3u l=0.13u
xp4 lo a3 rail rail sg13_lv_pmos w=16u l=0.13u
xn4 lo a3 vss vss sg13_lv_nmos w=8u l=0.13u
.ends
