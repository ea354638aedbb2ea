isolation cells with isolation on and the data input at mid-rail or at a rail

.include $ROOT/benches/wells.inc

.param level = 0.5

viovdd iovdd 0 {vddio}
vvss vss 0 0
va a 0 {level * vdd}

* each cell has a VDD source of its own, so that its current is read alone
vvdd_iso_lo_x1 vdd_iso_lo_x1 0 {vdd}
viso_n iso_n 0 0
xiso_lo_x1 a iso_n iso_lo_x vdd_iso_lo_x1 iovdd vss iso_lo_x1
xiso_lo_x1_wells vdd_iso_lo_x1 iovdd vss iso_lo_x1_wells

vvdd_iso_hi_x1 vdd_iso_hi_x1 0 {vdd}
viso iso 0 {vdd}
xiso_hi_x1 a iso iso_hi_x vdd_iso_hi_x1 iovdd vss iso_hi_x1
xiso_hi_x1_wells vdd_iso_hi_x1 iovdd vss iso_hi_x1_wells

.control
set noaskquit

* the rows take a at vdd/2; a at each rail is printed beside them
op
let iso_lo_clamp = abs(v(iso_lo_x))
let iso_lo_current = 1e9 * abs(i(vvdd_iso_lo_x1))
echo "iso_lo_x1_clamp_v = $&iso_lo_clamp"
echo "iso_lo_x1_float_iddq_na = $&iso_lo_current"
let iso_hi_drop = abs(v(vdd_iso_hi_x1) - v(iso_hi_x))
let iso_hi_current = 1e9 * abs(i(vvdd_iso_hi_x1))
echo "iso_hi_x1_clamp_drop_v = $&iso_hi_drop"
echo "iso_hi_x1_float_iddq_na = $&iso_hi_current"

alterparam level = 0
reset
op
let iso_lo_clamp = abs(v(iso_lo_x))
let iso_lo_current = 1e9 * abs(i(vvdd_iso_lo_x1))
echo "iso_lo_x1_clamp_a_low_v = $&iso_lo_clamp"
echo "iso_lo_x1_iddq_a_low_na = $&iso_lo_current"
let iso_hi_drop = abs(v(vdd_iso_hi_x1) - v(iso_hi_x))
let iso_hi_current = 1e9 * abs(i(vvdd_iso_hi_x1))
echo "iso_hi_x1_clamp_drop_a_low_v = $&iso_hi_drop"
echo "iso_hi_x1_iddq_a_low_na = $&iso_hi_current"

alterparam level = 1
reset
op
let iso_lo_clamp = abs(v(iso_lo_x))
let iso_lo_current = 1e9 * abs(i(vvdd_iso_lo_x1))
echo "iso_lo_x1_clamp_a_high_v = $&iso_lo_clamp"
echo "iso_lo_x1_iddq_a_high_na = $&iso_lo_current"
let iso_hi_drop = abs(v(vdd_iso_hi_x1) - v(iso_hi_x))
let iso_hi_current = 1e9 * abs(i(vvdd_iso_hi_x1))
echo "iso_hi_x1_clamp_drop_a_high_v = $&iso_hi_drop"
echo "iso_hi_x1_iddq_a_high_na = $&iso_hi_current"
.endc
.end
