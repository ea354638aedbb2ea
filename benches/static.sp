static supply current of each cell in each input state

.param level = 0

vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
vvss vss 0 0
va a 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n {level * vdd})

xlsup_x1 a x vdd iovdd vss lsup_x1

.control
set noaskquit

* each state is reached through an edge and then left to settle, because the
* latch holds whatever state the operating point happens to find
set worst = 0
foreach state 0 1
  alterparam level = $state
  reset
  tran 1n 20u
  meas tran core avg i(vvdd) from=19u to=20u
  meas tran pad avg i(viovdd) from=19u to=20u
  meas tran ground avg i(vvss) from=19u to=20u
  let largest = 1e9 * max(max(abs(core), abs(pad)), max(abs(ground), $worst * 1e-9))
  set worst = $&largest
end
echo "lsup_x1_iddq_na = $worst"
.endc
.end
