.subckt lo_reg vref vbn vloop vdd vss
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
* sense resistor
* it lets a bench break the loop at the sense gate; its pole with that gate, near 10 mhz, sits twenty times above the unity gain
xrs vloop sense vss rppd w=0.5u l=580u ; 300 kohm
* error amplifier
xtail tail vbn vss vss sg13_lv_nmos w=8u l=34u ; about 1.4 ua
xin1 d1 sense tail vss sg13_lv_nmos w=1u l=4u ; long for vgs, so the pair keeps its drain headroom at 1.08 v
xin2 gate ref tail vss sg13_lv_nmos w=1u l=4u
* the loads copy the pass device's length and current density at the mean load, so both drains sit at one level and the line regulation does not rest on the amplifier's low gain
xld1 d1 d1 vdd vdd sg13_lv_pmos w=0.65u l=0.3u
xld2 gate d1 vdd vdd sg13_lv_pmos w=0.65u l=0.3u
* pass device and miller capacitor
* fingers stay at 10 um, since the models lose drive on single fingers wider than about 16 um
xpass vloop gate vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6
xcc vloop gate cap_cmim w=40u l=40u ; 2.4 pf
* bleed
xbleed vloop vbn vss vss sg13_lv_nmos w=40u l=34u ; 10 ua
* decoupling
xdec vloop vss vloop vloop sg13_lv_pmos w=80u l=40u ; about 39 pf
.ends
