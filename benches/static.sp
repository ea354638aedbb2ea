static supply current of each cell in each input state

.include $ROOT/benches/wells.inc

.param level = 0

vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
vvss vss 0 0
va a 0 {level * vdd}

xlsup_x1 a x vdd iovdd vss lsup_x1
xlsup_x1_wells vdd iovdd vss lsup_x1_wells

.control
set noaskquit

* the inputs set the latch, so each state has one operating point; a transient
* would reach it only after milliseconds of leakage charging the diode nodes
set worst = 0
foreach state 0 1
  alterparam level = $state
  reset
  op
  let core = i(vvdd)
  let pad = i(viovdd)
  let ground = i(vvss)
  let largest = 1e9 * max(max(abs(core), abs(pad)), max(abs(ground), $worst * 1e-9))
  set worst = $&largest
end
echo "lsup_x1_iddq_na = $worst"
.endc
.end
