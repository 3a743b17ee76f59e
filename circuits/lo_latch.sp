.subckt lo_latch s r q qb chg chgb vloop vss
* reset side nor
* wide pmos stack, since q rises through it on the set path, one gate after qb
xpr1 n1 r vloop vloop sg13_lv_pmos w=10u l=0.13u
xpr2 q qb n1 vloop sg13_lv_pmos w=10u l=0.13u
xnr1 q r vss vss sg13_lv_nmos w=3u l=0.13u
xnr2 q qb vss vss sg13_lv_nmos w=3u l=0.13u
* set side nor
* small pmos stack, since qb rises off the critical path and q drives its gate
xps1 n2 s vloop vloop sg13_lv_pmos w=3u l=0.13u
xps2 qb q n2 vloop sg13_lv_pmos w=3u l=0.13u
xns1 qb s vss vss sg13_lv_nmos w=3u l=0.13u
xns2 qb q vss vss sg13_lv_nmos w=3u l=0.13u
* chg driver, two inverters from q
xpc1 c1 q vloop vloop sg13_lv_pmos w=3u l=0.13u
xnc1 c1 q vss vss sg13_lv_nmos w=1.5u l=0.13u
xpc2 chg c1 vloop vloop sg13_lv_pmos w=4u l=0.13u
xnc2 chg c1 vss vss sg13_lv_nmos w=2u l=0.13u
* chgb driver, pass gate then inverter
* the always-on pass gate stands in for the first inverter's delay, so chg and chgb cross together
xtn q vloop b1 vss sg13_lv_nmos w=1.5u l=0.13u
xtp q vss b1 vloop sg13_lv_pmos w=3u l=0.13u
xpb2 chgb b1 vloop vloop sg13_lv_pmos w=4u l=0.13u
xnb2 chgb b1 vss vss sg13_lv_nmos w=2u l=0.13u
.ends
