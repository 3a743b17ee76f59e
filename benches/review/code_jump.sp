lo frequency after bit 9 alone, 0 to 512, while running
* bit 9 alone has no other bit to balance its kick on vbn, the largest step that the search makes while running
.param step_up=1u edge=0.2n
.param code_from=0 code_to=512
.include $ROOT/circuits/lo_top.sp

* supply and bench references through the package and board impedance
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
iref vdd iref 10u
cref iref 0 1p
vreference reference 0 1.0
rreference reference vref 100

* bits of the two codes
.param from0 = {floor(code_from / 1) - 2 * floor(code_from / 2)}
.param from1 = {floor(code_from / 2) - 2 * floor(code_from / 4)}
.param from2 = {floor(code_from / 4) - 2 * floor(code_from / 8)}
.param from3 = {floor(code_from / 8) - 2 * floor(code_from / 16)}
.param from4 = {floor(code_from / 16) - 2 * floor(code_from / 32)}
.param from5 = {floor(code_from / 32) - 2 * floor(code_from / 64)}
.param from6 = {floor(code_from / 64) - 2 * floor(code_from / 128)}
.param from7 = {floor(code_from / 128) - 2 * floor(code_from / 256)}
.param from8 = {floor(code_from / 256) - 2 * floor(code_from / 512)}
.param from9 = {floor(code_from / 512) - 2 * floor(code_from / 1024)}
.param to0 = {floor(code_to / 1) - 2 * floor(code_to / 2)}
.param to1 = {floor(code_to / 2) - 2 * floor(code_to / 4)}
.param to2 = {floor(code_to / 4) - 2 * floor(code_to / 8)}
.param to3 = {floor(code_to / 8) - 2 * floor(code_to / 16)}
.param to4 = {floor(code_to / 16) - 2 * floor(code_to / 32)}
.param to5 = {floor(code_to / 32) - 2 * floor(code_to / 64)}
.param to6 = {floor(code_to / 64) - 2 * floor(code_to / 128)}
.param to7 = {floor(code_to / 128) - 2 * floor(code_to / 256)}
.param to8 = {floor(code_to / 256) - 2 * floor(code_to / 512)}
.param to9 = {floor(code_to / 512) - 2 * floor(code_to / 1024)}

* code_from, then code_to at step_up, from drivers on vdd through 1 kohm
vcode0 drive0 0 pwl(0 {vdd * from0} {step_up} {vdd * from0} {step_up + edge} {vdd * to0})
rcode0 drive0 code0 1k
vcode1 drive1 0 pwl(0 {vdd * from1} {step_up} {vdd * from1} {step_up + edge} {vdd * to1})
rcode1 drive1 code1 1k
vcode2 drive2 0 pwl(0 {vdd * from2} {step_up} {vdd * from2} {step_up + edge} {vdd * to2})
rcode2 drive2 code2 1k
vcode3 drive3 0 pwl(0 {vdd * from3} {step_up} {vdd * from3} {step_up + edge} {vdd * to3})
rcode3 drive3 code3 1k
vcode4 drive4 0 pwl(0 {vdd * from4} {step_up} {vdd * from4} {step_up + edge} {vdd * to4})
rcode4 drive4 code4 1k
vcode5 drive5 0 pwl(0 {vdd * from5} {step_up} {vdd * from5} {step_up + edge} {vdd * to5})
rcode5 drive5 code5 1k
vcode6 drive6 0 pwl(0 {vdd * from6} {step_up} {vdd * from6} {step_up + edge} {vdd * to6})
rcode6 drive6 code6 1k
vcode7 drive7 0 pwl(0 {vdd * from7} {step_up} {vdd * from7} {step_up + edge} {vdd * to7})
rcode7 drive7 code7 1k
vcode8 drive8 0 pwl(0 {vdd * from8} {step_up} {vdd * from8} {step_up + edge} {vdd * to8})
rcode8 drive8 code8 1k
vcode9 drive9 0 pwl(0 {vdd * from9} {step_up} {vdd * from9} {step_up + edge} {vdd * to9})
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
