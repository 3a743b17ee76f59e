.subckt lo_reg vref vbn vloop feedback sense vdd vss
* reference divider, one unit over nine, 2.5 ua from vref
xr1 vref ref vss rppd w=1u l=154u
xr2 ref r2 vss rppd w=1u l=154u
xr3 r2 r3 vss rppd w=1u l=154u
xr4 r3 r4 vss rppd w=1u l=154u
xr5 r4 r5 vss rppd w=1u l=154u
xr6 r5 r6 vss rppd w=1u l=154u
xr7 r6 r7 vss rppd w=1u l=154u
xr8 r7 r8 vss rppd w=1u l=154u
xr9 r8 r9 vss rppd w=1u l=154u
xr10 r9 vss vss rppd w=1u l=154u
xcref ref vss cap_cmim w=30u l=30u
* feedback divider and bleed
* nine equal segments, so the end resistance does not move the ratio; the 38 ua it draws is the bleed
xf1 vloop f1 vss rppd w=1u l=10u
xf2 f1 feedback vss rppd w=1u l=10u
xf3 feedback f3 vss rppd w=1u l=10u
xf4 f3 f4 vss rppd w=1u l=10u
xf5 f4 f5 vss rppd w=1u l=10u
xf6 f5 f6 vss rppd w=1u l=10u
xf7 f6 f7 vss rppd w=1u l=10u
xf8 f7 f8 vss rppd w=1u l=10u
xf9 f8 vss vss rppd w=1u l=10u
* the divider tap (feedback) and the amplifier gate (sense) are joined in lo_top, so that a bench can break the loop between them
* error amplifier, compared at 0.7 v
* the pair compares 7/9 of vloop with the 0.7 v tap, which leaves room for the cascodes at 1.08 v
* resistor tail, so the regulator starts with vref and does not wait for vbn, which the core's reference charges slowly at slow; vbn is left unconnected
xtail tail vss vss rppd w=1u l=123u ; 32 kohm, about 10 ua
xin1 drain1 sense tail vss sg13_lv_nmos w=4u l=2u
xin2 drain2 r3 tail vss sg13_lv_nmos w=4u l=2u
* cascodes from the 0.8 v tap
xcas1 mirror r2 drain1 vss sg13_lv_nmos w=10u l=0.5u
xcas2 gate r2 drain2 vss sg13_lv_nmos w=10u l=0.5u
* the loads copy the pass device's length and current density at the mean load, so both cascode drains sit at one level
xld1 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.3u
xld2 gate mirror vdd vdd sg13_lv_pmos w=4u l=0.3u
* pass device
* fingers stay at 10 um, since the models lose drive on single fingers wider than about 16 um
xpass vloop gate vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6
* compensation
* the capacitor returns vloop into the cascode source, not the pass gate, so the gate follows vdd through the gate capacitor and the pass device holds its current against supply ripple
xcc vloop drain2 cap_cmim w=50u l=50u ; 3.75 pf
xcg vdd damping cap_cmim w=28u l=28u ; 1.2 pf, sets the local loop gain with xcc
* the resistor damps the local loop through the cascode near 7 mhz, where the output impedance otherwise peaks to twice that of the decoupling
xrg damping gate vss rppd w=1u l=60u ; 15 kohm
* decoupling, 39 pf in five parts
* mim rather than a mos gate, whose 40 um channel put about 1 kohm in series and let vloop dip 28 mv at a turn-around
xdec1 vloop vss cap_cmim w=72u l=72u
xdec2 vloop vss cap_cmim w=72u l=72u
xdec3 vloop vss cap_cmim w=72u l=72u
xdec4 vloop vss cap_cmim w=72u l=72u
xdec5 vloop vss cap_cmim w=72u l=72u
.ends
