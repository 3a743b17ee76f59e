lo frequency after a 0.24 V supply step in 50 ns, code 512, while running
* the supply steps between the ends of its range: up from 1.08 V where the corner sits at or below 1.2 V, down from 1.32 V above
.param step_up=1u edge=50n code=512
.param supply_from={vdd > 1.25 ? 1.32 : 1.08}
.param supply_to={vdd > 1.25 ? 1.08 : 1.32}
.include $ROOT/circuits/lo_top.sp

* supply through the package and board impedance, bench references
vsupply supply 0 pwl(0 {supply_from} {step_up} {supply_from} {step_up + edge} {supply_to})
rsupply supply vdd 0.5
iref vdd iref 10u
cref iref 0 1p
vreference reference 0 1.0
rreference reference vref 100

* code 512 from drivers on vdd through 1 kohm
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)} bit7={floor(code/128)-2*floor(code/256)}
.param bit8={floor(code/256)-2*floor(code/512)} bit9={floor(code/512)-2*floor(code/1024)}
ecode0 drive0 0 vdd 0 {bit0}
ecode1 drive1 0 vdd 0 {bit1}
ecode2 drive2 0 vdd 0 {bit2}
ecode3 drive3 0 vdd 0 {bit3}
ecode4 drive4 0 vdd 0 {bit4}
ecode5 drive5 0 vdd 0 {bit5}
ecode6 drive6 0 vdd 0 {bit6}
ecode7 drive7 0 vdd 0 {bit7}
ecode8 drive8 0 vdd 0 {bit8}
ecode9 drive9 0 vdd 0 {bit9}
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k
rcode6 drive6 code6 1k
rcode7 drive7 code7 1k
rcode8 drive8 code8 1k
rcode9 drive9 code9 1k

* the lo and its mixer load
xtop iref vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 lo vdd 0 lo_top
cmixer lo 0 0.5p

.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

* 8 us to the wait that the settling is judged at, and 4 us more for the final frequency
.tran 50p 13u
.control
set num_threads=1
save v(lo)
run
wrdata lo.txt v(lo)
.endc
.end
