lo_ladder tap voltages

* reference through its source impedance
vreference reference_source 0 1.0
rreference reference_source vref 100

xdut vref vh vl 0 lo_ladder

* comparator input gates standing in for the loads
xload_high 0 vh 0 0 sg13_lv_nmos w=4u l=1u
xload_low vdd_stand vl vdd_stand vdd_stand sg13_lv_pmos w=4u l=1u
vstand vdd_stand 0 {vdd}

.control
set num_threads=1
save v(vh) v(vl) v(vref) i(vreference)
op
let vh_v = v(vh)
let vl_v = v(vl)
let ladder_ua = -i(vreference) * 1e6
echo "vh_v = $&vh_v"
echo "vl_v = $&vl_v"
echo "ladder_current_ua = $&ladder_ua"
.endc
.end
