.subckt lo_buffer in lo vdd vss
* rail filter
xres vdd rail vss rppd w=2u l=46u ; 6 kohm
* decoupling, 73 pf in nine parts, rc about 440 ns
* mim rather than a mos gate, whose 60 um channel put about 1 kohm in series and let the rail dip 67 mv at each lo edge
xdec1 rail vss cap_cmim w=75u l=72u
xdec2 rail vss cap_cmim w=75u l=72u
xdec3 rail vss cap_cmim w=75u l=72u
xdec4 rail vss cap_cmim w=75u l=72u
xdec5 rail vss cap_cmim w=75u l=72u
xdec6 rail vss cap_cmim w=75u l=72u
xdec7 rail vss cap_cmim w=75u l=72u
xdec8 rail vss cap_cmim w=75u l=72u
xdec9 rail vss cap_cmim w=75u l=72u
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
