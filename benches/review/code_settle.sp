lo frequency after the major carry, 511 to 512 and back, while running
.param step_up=1u step_down=6.5u edge=0.2n
.include $ROOT/circuits/lo_top.sp

* supply and bench references through the package and board impedance
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
iref vdd iref 10u
cref iref 0 1p
vreference reference 0 1.0
rreference reference vref 100

* code 511, then 512 at step_up and 511 again at step_down, from drivers on vdd through 1 kohm
vlow drive_low 0 pwl(0 {vdd} {step_up} {vdd} {step_up + edge} 0 {step_down} 0 {step_down + edge} {vdd})
vhigh drive_high 0 pwl(0 0 {step_up} 0 {step_up + edge} {vdd} {step_down} {vdd} {step_down + edge} 0)
rcode0 drive_low code0 1k
rcode1 drive_low code1 1k
rcode2 drive_low code2 1k
rcode3 drive_low code3 1k
rcode4 drive_low code4 1k
rcode5 drive_low code5 1k
rcode6 drive_low code6 1k
rcode7 drive_low code7 1k
rcode8 drive_low code8 1k
rcode9 drive_high code9 1k

* the lo and its mixer load
xtop iref vref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 lo vdd 0 lo_top
cmixer lo 0 0.5p

.ic v(xtop.ramp)=0.32 v(xtop.q)=0.9 v(xtop.qb)=0

.tran 50p 12u
.control
set num_threads=1
save v(lo)
run
wrdata lo.txt v(lo)
.endc
.end
