.subckt inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xn y a vss vss sg13_lv_nmos
+ w=1u l=0.13u ng=3
xc y vss cap_cmim w=5u l=5u
.ends
.subckt top a y vdd vss
xone a b vdd vss inverter
xtwo b y vdd vss inverter
xbias b vss vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt commented a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=1u $ ng=8 would be eight fingers
xp y a vdd vdd sg13_lv_pmos w=1u l=1u ng=2 ; two fingers, not ng=5
.ends
