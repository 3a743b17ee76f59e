lo_latch with drivers and lo_buffer
vdd vdd 0 dc {vdd} sin({vdd} 20m 2meg)
* loop rail from lo_reg with its bias stand-in
ibias vdd vbn 10u
xdiode vbn vbn 0 0 sg13_lv_nmos w=40u l=34u
vref vrefsrc 0 1.0
rref vrefsrc vref 100
xreg vref vbn vloop feedback feedback vdd 0 lo_reg
* set and reset pulses of a 10 MHz loop, low-going into the comparators' output inverters
vset sdrv 0 pulse(0.9 0 10n 100p 100p 2n 100n)
vreset rdrv 0 pulse(0.9 0 60n 100p 100p 2n 100n)
rset sdrv sin 1k
rreset rdrv rin 1k
* output inverters of the comparators, same size
xsetp s sin vloop vloop sg13_lv_pmos w=2u l=0.13u
xsetn s sin 0 0 sg13_lv_nmos w=1u l=0.13u
xresetp r rin vloop vloop sg13_lv_pmos w=2u l=0.13u
xresetn r rin 0 0 sg13_lv_nmos w=1u l=0.13u
cs s 0 10f
cr r 0 10f
xlatch s r q qb chg chgb vloop 0 lo_latch
* steering gates of the core
cchg chg 0 30f
cchgb chgb 0 30f
cqb qb 0 5f
xbuf q lo vdd 0 lo_buffer
* mixer port
clo lo 0 0.5p
* 2 MHz quadrature products of the buffer rail
bcos rcos 0 v = v(xbuf.rail)*cos(2*3.14159265*2e6*time)
bsin rsin 0 v = v(xbuf.rail)*sin(2*3.14159265*2e6*time)
.ic v(q)=0 v(qb)=0.9 v(xbuf.rail)={vdd-0.045}
.tran 20p 3u
.control
set num_threads=1
save v(sin) v(rin) v(s) v(r) v(q) v(chg) v(chgb) v(lo) v(xbuf.rail) v(vdd) v(vloop) v(rcos) v(rsin) i(vdd)
run
meas tran tsc trig v(s) val=0.45 rise=25 targ v(chg) val=0.45 rise=25
meas tran trc trig v(r) val=0.45 rise=25 targ v(chgb) val=0.45 rise=25
let delay_s_to_chg_ns = tsc*1e9
let delay_r_to_chgb_ns = trc*1e9
echo "delay_s_to_chg_ns = $&delay_s_to_chg_ns"
echo "delay_r_to_chgb_ns = $&delay_r_to_chgb_ns"
* from the inverters' inputs, so the latch's input load counts
meas tran tisc trig v(sin) val=0.45 fall=25 targ v(chg) val=0.45 rise=25
meas tran tirc trig v(rin) val=0.45 fall=25 targ v(chgb) val=0.45 rise=25
let delay_inverter_to_chg_ns = tisc*1e9
let delay_inverter_to_chgb_ns = tirc*1e9
echo "delay_inverter_to_chg_ns = $&delay_inverter_to_chg_ns"
echo "delay_inverter_to_chgb_ns = $&delay_inverter_to_chgb_ns"
meas tran tcs when v(chg)=v(chgb) rise=25
meas tran tcr when v(chg)=v(chgb) fall=25
meas tran chg_cross_set_v find v(chg) at=tcs
meas tran chg_cross_reset_v find v(chg) at=tcr
meas tran vloop_mean avg v(vloop) from=2u to=3u
let cross_set_rel = chg_cross_set_v/vloop_mean
let cross_reset_rel = chg_cross_reset_v/vloop_mean
echo "cross_set_of_vloop = $&cross_set_rel"
echo "cross_reset_of_vloop = $&cross_reset_rel"
meas tran rail_mean avg v(xbuf.rail) from=2u to=3u
meas tran vdd_mean avg v(vdd) from=2u to=3u
let rail_drop_mv = (vdd_mean - rail_mean)*1000
echo "rail_drop_mv = $&rail_drop_mv"
let half = rail_mean/2
meas tran tlr trig v(q) val=0.45 rise=25 targ v(lo) val=$&half rise=25
meas tran tlf trig v(q) val=0.45 fall=25 targ v(lo) val=$&half fall=25
let lo_delay_mismatch_ps = (tlr - tlf)*1e12
let duty_shift_pct = 100*(tlf - tlr)/100e-9
let lo_rise_delay_ns = tlr*1e9
let lo_fall_delay_ns = tlf*1e9
echo "lo_rise_delay_ns = $&lo_rise_delay_ns"
echo "lo_fall_delay_ns = $&lo_fall_delay_ns"
echo "lo_delay_mismatch_ps = $&lo_delay_mismatch_ps"
echo "duty_shift_pct = $&duty_shift_pct"
* supply current of lo_reg, lo_latch and lo_buffer, bias stand-in taken off
meas tran idd_mean avg i(vdd) from=2u to=3u
let supply_ua = -idd_mean*1e6 - 10
echo "supply_ua = $&supply_ua"
meas tran vloop_max max v(vloop) from=2u to=3u
meas tran vloop_min min v(vloop) from=2u to=3u
let vloop_ripple_mv = (vloop_max - vloop_min)*1000
echo "vloop_ripple_mv = $&vloop_ripple_mv"
* 2 MHz line on the buffer rail, two ripple periods
meas tran rcos_mean avg v(rcos) from=2u to=3u
meas tran rsin_mean avg v(rsin) from=2u to=3u
let ca = 2*rcos_mean
let sa = 2*rsin_mean
let rail_ripple_mv = sqrt(ca*ca + sa*sa)*1000
echo "rail_ripple_mv = $&rail_ripple_mv"
.endc
.end
