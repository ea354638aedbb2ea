input thresholds and noise margins of the receiving stages

.param high_level = {vdd}
.param low_level = 0
.param high_level_en = {vdd}
.param low_level_en = 0

vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
va a 0 pwl(0 0 5n 0 5.1n {high_level} 30n {high_level} 30.1n {low_level})

xlsup_x1 a x vdd iovdd 0 lsup_x1
cx x 0 20f

* the isolation cells are judged on dc curves only, so they sit on an input of their own that the
* transient searches leave at rest
va_iso a_iso 0 0
viso_n iso_n 0 {vdd}
xiso_lo_x1 a_iso iso_n iso_lo_x vdd iovdd 0 iso_lo_x1

viso iso 0 0
xiso_hi_x1 a_iso iso iso_hi_x vdd iovdd 0 iso_hi_x1

vlsdn_a lsdn_a 0 0
xlsdn_x1 lsdn_a lsdn_x vdd iovdd 0 lsdn_x1

vlsdn4_a lsdn4_a 0 0
xlsdn_x4 lsdn4_a lsdn4_x vdd iovdd 0 lsdn_x4

* lsup_en_x1 with EN high, on its own input so that its searches run beside lsup_x1's
va_en a_en 0 pwl(0 0 5n 0 5.1n {high_level_en} 30n {high_level_en} 30.1n {low_level_en})

xlsup_en_x1 a_en iovdd x_en vdd iovdd 0 lsup_en_x1
cx_en x_en 0 20f

.control
set noaskquit
op
let core = v(vdd)
let pad = v(iovdd)
set core = $&core
set pad = $&pad

* a dc sweep of the latch flips on leakage, so it is printed beside the
* transient thresholds and judges nothing
dc va 0 $core 2m
let pad_half = $pad / 2
meas dc dc_vih when v(x)=$&pad_half rise=1
echo "lsup_x1_dc_vih_v = $&dc_vih"

* critical voltages of the input inverter, for the hand analysis
let inverter = v(xlsup_x1.a_n)
let gain = deriv(inverter)
meas dc inverter_vm when inverter=v(a)
meas dc inverter_vil when gain=-1 fall=1
meas dc inverter_vih when gain=-1 rise=1
echo "lsup_x1_inverter_vm_v = $&inverter_vm"
echo "lsup_x1_inverter_vil_v = $&inverter_vil"
echo "lsup_x1_inverter_vih_v = $&inverter_vih"

dc va_en 0 $core 2m
let pad_half = $pad / 2
meas dc dc_vih_en when v(x_en)=$&pad_half rise=1
echo "lsup_en_x1_dc_vih_v = $&dc_vih_en"

* vih: lowest high level of a that x follows within 20 ns, in 10 steps for each cell
set low = 0
set high = $core
set low_en = 0
set high_en = $core
set step = 0
while $step lt 10
  let middle = ($low + $high) / 2
  let middle_en = ($low_en + $high_en) / 2
  set probe = $&middle
  set probe_en = $&middle_en
  alterparam high_level = $probe
  alterparam low_level = 0
  alterparam high_level_en = $probe_en
  alterparam low_level_en = 0
  reset
  * the search reads levels only, so the step grows to 200 ps between edges; every figure came
  * out within 1 uV of a run at 20 ps at typ and fight_cold
  tran 20p 55n 0 200p
  meas tran after_rise find v(x) at=25n
  meas tran after_fall find v(x) at=50n
  meas tran after_rise_en find v(x_en) at=25n
  meas tran after_fall_en find v(x_en) at=50n
  let follows = (after_rise gt 0.9 * $pad) & (after_fall lt 0.1 * $pad)
  let follows_en = (after_rise_en gt 0.9 * $pad) & (after_fall_en lt 0.1 * $pad)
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
  let next = $step + 1
  set step = $&next
end
let margin = $core - $high
echo "lsup_x1_vih_v = $high"
echo "lsup_x1_nmh_v = $&margin"
let margin_en = $core - $high_en
echo "lsup_en_x1_vih_v = $high_en"
echo "lsup_en_x1_nmh_v = $&margin_en"

* vil: highest level to which a can fall from vdd with x falling within 20 ns,
* and at which a low x stays low to the end of the run
set low = 0
set high = $core
set low_en = 0
set high_en = $core
set step = 0
while $step lt 10
  let middle = ($low + $high) / 2
  let middle_en = ($low_en + $high_en) / 2
  set probe = $&middle
  set probe_en = $&middle_en
  alterparam high_level = $core
  alterparam low_level = $probe
  alterparam high_level_en = $core
  alterparam low_level_en = $probe_en
  reset
  tran 20p 80n 0 200p
  meas tran after_rise find v(x) at=25n
  meas tran after_fall find v(x) at=50n
  meas tran at_end find v(x) at=80n
  meas tran after_rise_en find v(x_en) at=25n
  meas tran after_fall_en find v(x_en) at=50n
  meas tran at_end_en find v(x_en) at=80n
  let follows = (after_rise gt 0.9 * $pad) & (after_fall lt 0.1 * $pad) & (at_end lt 0.1 * $pad)
  let follows_en = (after_rise_en gt 0.9 * $pad) & (after_fall_en lt 0.1 * $pad) & (at_end_en lt 0.1 * $pad)
  if follows
    set low = $probe
  else
    set high = $probe
  end
  if follows_en
    set low_en = $probe_en
  else
    set high_en = $probe_en
  end
  let next = $step + 1
  set step = $&next
end
echo "lsup_x1_vil_v = $low"
echo "lsup_x1_nml_v = $low"

* iso_lo_x1 with iso_n high: x crosses half the supply at vm, and its gain
* passes 1 at vil and vih
dc va_iso 0 $core 1m
let half = $core / 2
let iso = v(iso_lo_x)
let iso_gain = deriv(iso)
meas dc iso_vm when iso=$&half
meas dc iso_vil when iso_gain=1 rise=1
meas dc iso_vih when iso_gain=1 fall=1
let iso_nmh = $core - iso_vih
echo "iso_lo_x1_vm_v = $&iso_vm"
echo "iso_lo_x1_vil_v = $&iso_vil"
echo "iso_lo_x1_vih_v = $&iso_vih"
echo "iso_lo_x1_nml_v = $&iso_vil"
echo "iso_lo_x1_nmh_v = $&iso_nmh"

* critical voltages of its nand, for the hand analysis
let nand = v(xiso_lo_x1.x_n)
let nand_gain = deriv(nand)
meas dc nand_vm when nand=v(a_iso)
meas dc nand_vil when nand_gain=-1 fall=1
meas dc nand_vih when nand_gain=-1 rise=1
echo "iso_lo_x1_nand_vm_v = $&nand_vm"
echo "iso_lo_x1_nand_vil_v = $&nand_vil"
echo "iso_lo_x1_nand_vih_v = $&nand_vih"

* iso_hi_x1 with iso low, from the same sweep
let iso_hi = v(iso_hi_x)
let iso_hi_gain = deriv(iso_hi)
meas dc iso_hi_vm when iso_hi=$&half
meas dc iso_hi_vil when iso_hi_gain=1 rise=1
meas dc iso_hi_vih when iso_hi_gain=1 fall=1
let iso_hi_nmh = $core - iso_hi_vih
echo "iso_hi_x1_vm_v = $&iso_hi_vm"
echo "iso_hi_x1_vil_v = $&iso_hi_vil"
echo "iso_hi_x1_vih_v = $&iso_hi_vih"
echo "iso_hi_x1_nml_v = $&iso_hi_vil"
echo "iso_hi_x1_nmh_v = $&iso_hi_nmh"

* critical voltages of its nor
let nor = v(xiso_hi_x1.x_n)
let nor_gain = deriv(nor)
meas dc nor_vm when nor=v(a_iso)
meas dc nor_vil when nor_gain=-1 fall=1
meas dc nor_vih when nor_gain=-1 rise=1
echo "iso_hi_x1_nor_vm_v = $&nor_vm"
echo "iso_hi_x1_nor_vil_v = $&nor_vil"
echo "iso_hi_x1_nor_vih_v = $&nor_vih"


* lsdn_x1: dc transfer curve with a from 0 to iovdd. a comes from an iovdd
* driver, so nml is vil and nmh is iovdd less vih, both at unity gain of x.
dc vlsdn_a 0 $pad 1m
let core_half = $core / 2
let cell_gain = deriv(v(lsdn_x))
let stage = v(xlsdn_x1.a_n)
let stage_gain = deriv(stage)
meas dc lsdn_vm when v(lsdn_x)=$&core_half rise=1
meas dc lsdn_vil when cell_gain=1 rise=1
meas dc lsdn_vih when cell_gain=1 fall=last
meas dc lsdn_stage_vm when stage=v(lsdn_a)
meas dc lsdn_stage_vil when stage_gain=-1 fall=1
meas dc lsdn_stage_vih when stage_gain=-1 rise=1
let lsdn_nmh = $pad - lsdn_vih
echo "lsdn_x1_vm_v = $&lsdn_vm"
echo "lsdn_x1_vil_v = $&lsdn_vil"
echo "lsdn_x1_vih_v = $&lsdn_vih"
echo "lsdn_x1_nml_v = $&lsdn_vil"
echo "lsdn_x1_nmh_v = $&lsdn_nmh"
echo "lsdn_x1_stage_vm_v = $&lsdn_stage_vm"
echo "lsdn_x1_stage_vil_v = $&lsdn_stage_vil"
echo "lsdn_x1_stage_vih_v = $&lsdn_stage_vih"

* lsdn_x4 on its own input, from the same kind of sweep
dc vlsdn4_a 0 $pad 1m
let core_half = $core / 2
let cell_gain = deriv(v(lsdn4_x))
let stage = v(xlsdn_x4.a_n)
let stage_gain = deriv(stage)
meas dc lsdn4_vm when v(lsdn4_x)=$&core_half rise=1
meas dc lsdn4_vil when cell_gain=1 rise=1
meas dc lsdn4_vih when cell_gain=1 fall=last
meas dc lsdn4_stage_vm when stage=v(lsdn4_a)
meas dc lsdn4_stage_vil when stage_gain=-1 fall=1
meas dc lsdn4_stage_vih when stage_gain=-1 rise=1
let lsdn4_nmh = $pad - lsdn4_vih
echo "lsdn_x4_vm_v = $&lsdn4_vm"
echo "lsdn_x4_vil_v = $&lsdn4_vil"
echo "lsdn_x4_vih_v = $&lsdn4_vih"
echo "lsdn_x4_nml_v = $&lsdn4_vil"
echo "lsdn_x4_nmh_v = $&lsdn4_nmh"
echo "lsdn_x4_stage_vm_v = $&lsdn4_stage_vm"
echo "lsdn_x4_stage_vil_v = $&lsdn4_stage_vil"
echo "lsdn_x4_stage_vih_v = $&lsdn4_stage_vih"

echo "lsup_en_x1_vil_v = $low_en"
echo "lsup_en_x1_nml_v = $low_en"
.endc
.end
