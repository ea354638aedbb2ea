fight between the input pull-downs and the cross-coupled pull-ups of the up-shifters

.param vtest = {vdd}

vvdd vdd 0 {vtest}
viovdd iovdd 0 {vddio}
va a 0 pulse(0 {vtest} 5n 100p 100p 25n 50n)

xlsup_x1 a x vdd iovdd 0 lsup_x1
cx x 0 20f

.control
set noaskquit

* delay at the corner's supplies
tran 5p 55n
meas tran core find v(vdd) at=1n
meas tran pad find v(iovdd) at=1n
let core_half = core / 2
let pad_half = pad / 2
meas tran rise trig v(a) val=$&core_half rise=1 targ v(x) val=$&pad_half rise=1
meas tran fall trig v(a) val=$&core_half fall=1 targ v(x) val=$&pad_half fall=1
let delay = 1e9 * max(rise, fall)
echo "lsup_x1_delay_ns = $&delay"
set pad = $&pad

* lowest vdd at which x follows a both ways within 20 ns, by bisection in 8 steps;
* the search state lives in control variables, because each tran opens a new plot
set low = 0.45
set high = 1.2
set step = 0
while $step lt 9
  if $step = 0
    let middle = $high
  else
    let middle = ($low + $high) / 2
  end
  set probe = $&middle
  alterparam vtest = $probe
  reset
  tran 20p 55n
  meas tran after_rise find v(x) at=25n
  meas tran after_fall find v(x) at=50n
  let follows = (after_rise gt 0.9 * $pad) & (after_fall lt 0.1 * $pad)
  if $step = 0
    if follows = 0
      set low = $high
      set step = 9
    end
  else
    if follows
      set high = $probe
    else
      set low = $probe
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
.endc
.end
