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

* iso_latch_x1 stores A low and then A high. After each fall of ISO_N, A moves
* to float_level * vdd, and X is judged hold after ISO_N fell. At 125 C the
* off input stage leaks enough in 20 us to move an S that no keeper held far
* beyond the 0.1 V of the hold row.
.param float_level = 0.5
.param hold = 20u
.param edge = 100p
.param judge_low = {5n + hold}
.param close_high = {judge_low + 10n}
.param judge_high = {close_high + hold}
.csparam hold = {hold}
.csparam judge_low = {judge_low}
.csparam judge_high = {judge_high}
vvdd_iso_latch_x1 vdd_iso_latch_x1 0 {vdd}
viso_n_latch iso_n_latch 0 pwl(0 {vdd} 5n {vdd} {5n + edge} 0 {judge_low + 5n} 0 {judge_low + 5n + edge} {vdd}
+ {close_high} {vdd} {close_high + edge} 0)
va_latch a_latch 0 pwl(0 0 10n 0 {10n + edge} {float_level * vdd} {judge_low + 1n} {float_level * vdd}
+ {judge_low + 1n + edge} {vdd} {close_high + 5n} {vdd} {close_high + 5n + edge} {float_level * vdd})
xiso_latch_x1 a_latch iso_n_latch latch_x vdd_iso_latch_x1 iovdd vss iso_latch_x1
xiso_latch_x1_wells vdd_iso_latch_x1 iovdd vss iso_latch_x1_wells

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

* iso_latch_x1: the input stage with ISO_N high, for the hand analysis
let latch_supply = v(vdd_iso_latch_x1)
dc va_latch 0 $&latch_supply 1m
let stage = v(xiso_latch_x1.s)
let stage_gain = deriv(stage)
meas dc stage_vm when stage=v(a_latch)
meas dc stage_vil when stage_gain=-1 fall=1
meas dc stage_vih when stage_gain=-1 rise=1
echo "iso_latch_x1_stage_vm_v = $&stage_vm"
echo "iso_latch_x1_stage_vil_v = $&stage_vil"
echo "iso_latch_x1_stage_vih_v = $&stage_vih"

* iso_latch_x1: the rows take A at vdd/2 while the cell holds, the worse of the
* two stored levels; A at each rail is printed beside them. The current is the
* mean over the last tenth of each hold, because a single point of a transient
* carries a few nA of integration noise through the capacitance of the well.
let hold_us = hold * 1e6
echo "iso_latch_x1_hold_window_us = $&hold_us"
let stop = judge_high + 1n
let settled = judge_low - hold / 10
set settled_low = $&settled
let settled = judge_high - hold / 10
set settled_high = $&settled
set stop = $&stop
foreach level 0.5 0 1
  alterparam float_level = $level
  reset
  tran 2n $stop
  meas tran latch_low find v(latch_x) at=$&judge_low
  meas tran latch_high find v(latch_x) at=$&judge_high
  meas tran latch_rail find v(vdd_iso_latch_x1) at=$&judge_high
  meas tran latch_current_low avg i(vvdd_iso_latch_x1) from=$settled_low to=$&judge_low
  meas tran latch_current_high avg i(vvdd_iso_latch_x1) from=$settled_high to=$&judge_high
  let error_low = abs(latch_low)
  let error_high = abs(latch_rail - latch_high)
  let error = error_low
  if error_high gt error_low
    let error = error_high
  end
  let current_low = 1e9 * abs(latch_current_low)
  let current_high = 1e9 * abs(latch_current_high)
  let current = current_low
  if current_high gt current_low
    let current = current_high
  end
  if $level eq 0.5
    echo "iso_latch_x1_hold_error_v = $&error"
    echo "iso_latch_x1_float_iddq_na = $&current"
  end
  if $level eq 0
    echo "iso_latch_x1_hold_error_a_low_v = $&error"
    echo "iso_latch_x1_iddq_a_low_na = $&current"
  end
  if $level eq 1
    echo "iso_latch_x1_hold_error_a_high_v = $&error"
    echo "iso_latch_x1_iddq_a_high_na = $&current"
  end
end
.endc
.end
