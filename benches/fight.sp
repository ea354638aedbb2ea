fight between the input pull-downs and the cross-coupled pull-ups of the up-shifters

.param vtest = {vdd}
.param vtest_en = {vdd}
.param vtest_x4 = {vdd}

vvdd vdd 0 {vtest}
viovdd iovdd 0 {vddio}
va a 0 pulse(0 {vtest} 5n 100p 100p 25n 50n)

xlsup_x1 a x vdd iovdd 0 lsup_x1
cx x 0 20f

* lsup_en_x1 with EN high, on its own VDD so that its search runs beside lsup_x1's
vvdd_en vdd_en 0 {vtest_en}
va_en a_en 0 pulse(0 {vtest_en} 5n 100p 100p 25n 50n)

xlsup_en_x1 a_en iovdd x_en vdd_en iovdd 0 lsup_en_x1
cx_en x_en 0 20f

* lsup_x4 on its own VDD, with the 15 pF of an analog pad's padres pin on X
vvdd_x4 vdd_x4 0 {vtest_x4}
va_x4 a_x4 0 pulse(0 {vtest_x4} 5n 100p 100p 25n 50n)

xlsup_x4 a_x4 x_x4 vdd_x4 iovdd 0 lsup_x4
cx_x4 x_x4 0 15p

.control
set noaskquit

* delay at the corner's supplies. A 10 ps step moved no delay by more than 0.2 ps against 5 ps at
* slow, and holds the switching instant of a stand-in with an ideal step to within 5 ps
tran 5p 55n 0 10p
meas tran core find v(vdd) at=1n
meas tran pad find v(iovdd) at=1n
let core_half = core / 2
let pad_half = pad / 2
meas tran rise trig v(a) val=$&core_half rise=1 targ v(x) val=$&pad_half rise=1
meas tran fall trig v(a) val=$&core_half fall=1 targ v(x) val=$&pad_half fall=1
let delay = 1e9 * max(rise, fall)
echo "lsup_x1_delay_ns = $&delay"
meas tran rise_en trig v(a_en) val=$&core_half rise=1 targ v(x_en) val=$&pad_half rise=1
meas tran fall_en trig v(a_en) val=$&core_half fall=1 targ v(x_en) val=$&pad_half fall=1
let delay_en = 1e9 * max(rise_en, fall_en)
echo "lsup_en_x1_delay_ns = $&delay_en"
meas tran rise_x4 trig v(a_x4) val=$&core_half rise=1 targ v(x_x4) val=$&pad_half rise=1
meas tran fall_x4 trig v(a_x4) val=$&core_half fall=1 targ v(x_x4) val=$&pad_half fall=1
let delay_x4 = 1e9 * max(rise_x4, fall_x4)
echo "lsup_x4_delay_ns = $&delay_x4"
let pad_low = pad / 10
let pad_high = 9 * pad / 10
meas tran transition_rise_x4 trig v(x_x4) val=$&pad_low rise=1 targ v(x_x4) val=$&pad_high rise=1
meas tran transition_fall_x4 trig v(x_x4) val=$&pad_high fall=1 targ v(x_x4) val=$&pad_low fall=1
let rise_x4_ns = 1e9 * rise_x4
let fall_x4_ns = 1e9 * fall_x4
let transition_rise_x4_ns = 1e9 * transition_rise_x4
let transition_fall_x4_ns = 1e9 * transition_fall_x4
echo "lsup_x4_rise_ns = $&rise_x4_ns"
echo "lsup_x4_fall_ns = $&fall_x4_ns"
echo "lsup_x4_rise_transition_ns = $&transition_rise_x4_ns"
echo "lsup_x4_fall_transition_ns = $&transition_fall_x4_ns"
set pad = $&pad

* lowest vdd at which x follows a both ways within 20 ns, by bisection in 8 steps
* for each cell; the search state lives in control variables, because each
* tran opens a new plot
set low = 0.45
set high = 1.2
set low_en = 0.45
set high_en = 1.2
set low_x4 = 0.45
set high_x4 = 1.2
set step = 0
while $step lt 9
  if $step = 0
    let middle = $high
    let middle_en = $high_en
    let middle_x4 = $high_x4
  else
    let middle = ($low + $high) / 2
    let middle_en = ($low_en + $high_en) / 2
    let middle_x4 = ($low_x4 + $high_x4) / 2
  end
  set probe = $&middle
  set probe_en = $&middle_en
  set probe_x4 = $&middle_x4
  alterparam vtest = $probe
  alterparam vtest_en = $probe_en
  alterparam vtest_x4 = $probe_x4
  reset
  * the search reads levels only, so the step grows to 200 ps between edges; the minimum vdd
  * came out equal to a run at 20 ps at typ and fight_cold
  tran 20p 55n 0 200p
  meas tran after_rise find v(x) at=25n
  meas tran after_fall find v(x) at=50n
  meas tran after_rise_en find v(x_en) at=25n
  meas tran after_fall_en find v(x_en) at=50n
  meas tran after_rise_x4 find v(x_x4) at=25n
  meas tran after_fall_x4 find v(x_x4) at=50n
  let follows = (after_rise gt 0.9 * $pad) & (after_fall lt 0.1 * $pad)
  let follows_en = (after_rise_en gt 0.9 * $pad) & (after_fall_en lt 0.1 * $pad)
  let follows_x4 = (after_rise_x4 gt 0.9 * $pad) & (after_fall_x4 lt 0.1 * $pad)

  * a cell that fails at the top of the range keeps low at high, and so reports no minimum
  if $step = 0
    if follows = 0
      set low = $high
    end
    if follows_en = 0
      set low_en = $high_en
    end
    if follows_x4 = 0
      set low_x4 = $high_x4
    end
  else
    if follows
      set high = $probe
    else
      set low = $probe
    end
    if follows_en
      set high_en = $probe_en
    else
      set low_en = $probe_en
    end
    if follows_x4
      set high_x4 = $probe_x4
    else
      set low_x4 = $probe_x4
    end
  end
  let next = $step + 1
  set step = $&next
end
if $low = $high
  echo "lsup_x1_vmin_v = 9.99"
else
  echo "lsup_x1_vmin_v = $high"
end
if $low_en = $high_en
  echo "lsup_en_x1_vmin_v = 9.99"
else
  echo "lsup_en_x1_vmin_v = $high_en"
end
if $low_x4 = $high_x4
  echo "lsup_x4_vmin_v = 9.99"
else
  echo "lsup_x4_vmin_v = $high_x4"
end
.endc
.end
