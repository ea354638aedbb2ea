enable of lsup_en_x1: X and IOVDD current with EN low while VDD is off, ramps and collapses

.include $ROOT/benches/wells.inc

* each supply and EN moves once between two shares of its corner level, a
* supply in 1 us
.param vdd_from = 0
.param vdd_to = 1
.param vdd_at = 0.1u
.param vddio_from = 1
.param vddio_to = 1
.param vddio_at = 0.1u
.param en_from = 0
.param en_to = 0
.param en_at = 0.1u

vvdd vdd 0 pwl(0 {vdd_from * vdd} {vdd_at} {vdd_from * vdd} {vdd_at + 1u} {vdd_to * vdd})
viovdd iovdd 0 pwl(0 {vddio_from * vddio} {vddio_at} {vddio_from * vddio} {vddio_at + 1u} {vddio_to * vddio})
ven en 0 pwl(0 {en_from * vddio} {en_at} {en_from * vddio} {en_at + 1n} {en_to * vddio})

* Three copies, with A held low, A held at VDD and A open, each drawing IOVDD
* through its own sense source. The open input has only 1 Tohm to ground, so
* that the operating point exists and a transient moves it by coupling alone.
vsense_low iovdd iovdd_low 0
xlow 0 en x_low vdd iovdd_low 0 lsup_en_x1
xlow_wells vdd iovdd_low 0 lsup_en_x1_wells
cx_low x_low 0 20f

vsense_high iovdd iovdd_high 0
xhigh vdd en x_high vdd iovdd_high 0 lsup_en_x1
xhigh_wells vdd iovdd_high 0 lsup_en_x1_wells
cx_high x_high 0 20f

vsense_open iovdd iovdd_open 0
xopen a_open en x_open vdd iovdd_open 0 lsup_en_x1
xopen_wells vdd iovdd_open 0 lsup_en_x1_wells
ropen a_open 0 1e12
cx_open x_open 0 20f

.control
set noaskquit

* VDD at 0 V and EN low, where A held at VDD is A at 0 V. X is given as its
* distance from ground, so that a tiny negative X reads as its size.
op
let low_x = abs(v(x_low))
let open_x = abs(v(x_open))
let low_iddq = 1e9 * abs(i(vsense_low))
let open_iddq = 1e9 * abs(i(vsense_open))
echo "lsup_en_x1_off_x_low_v = $&low_x"
echo "lsup_en_x1_off_x_open_v = $&open_x"
echo "lsup_en_x1_off_iddq_low_na = $&low_iddq"
echo "lsup_en_x1_off_iddq_open_na = $&open_iddq"
let worst_x = max(low_x, open_x)
let worst_iddq = max(low_iddq, open_iddq)
echo "lsup_en_x1_off_x_v = $&worst_x"
echo "lsup_en_x1_off_iddq_na = $&worst_iddq"

* VDD ramps from 0 V to the corner with IOVDD up and EN low
reset
tran 1n 1.6u
let low_x = vecmax(abs(v(x_low)))
let high_x = vecmax(abs(v(x_high)))
let open_x = vecmax(abs(v(x_open)))
echo "lsup_en_x1_ramp_x_low_v = $&low_x"
echo "lsup_en_x1_ramp_x_high_v = $&high_x"
echo "lsup_en_x1_ramp_x_open_v = $&open_x"
let worst_x = max(max(low_x, high_x), open_x)
echo "lsup_en_x1_ramp_x_v = $&worst_x"

* VDD first: VDD ramps up, then IOVDD, with EN low
alterparam vdd_from = 0
alterparam vdd_to = 1
alterparam vdd_at = 0.1u
alterparam vddio_from = 0
alterparam vddio_to = 1
alterparam vddio_at = 1.6u
reset
tran 1n 3.1u
let worst_x = max(max(vecmax(abs(v(x_low))), vecmax(abs(v(x_high)))), vecmax(abs(v(x_open))))
let at_end = length(time) - 1
let end_iddq = 1e9 * max(max(abs(i(vsense_low)[at_end]), abs(i(vsense_high)[at_end])), abs(i(vsense_open)[at_end]))
echo "lsup_en_x1_vdd_first_x_v = $&worst_x"
echo "lsup_en_x1_vdd_first_iddq_na = $&end_iddq"

* IOVDD first: IOVDD ramps up, then VDD, with EN low
alterparam vddio_at = 0.1u
alterparam vdd_at = 1.6u
reset
tran 1n 3.1u
let worst_x = max(max(vecmax(abs(v(x_low))), vecmax(abs(v(x_high)))), vecmax(abs(v(x_open))))
let at_end = length(time) - 1
let end_iddq = 1e9 * max(max(abs(i(vsense_low)[at_end]), abs(i(vsense_high)[at_end])), abs(i(vsense_open)[at_end]))
echo "lsup_en_x1_iovdd_first_x_v = $&worst_x"
echo "lsup_en_x1_iovdd_first_iddq_na = $&end_iddq"

* VDD collapses: EN falls with X high, then VDD falls to 0 V
alterparam vdd_from = 1
alterparam vdd_to = 0
alterparam vdd_at = 0.6u
alterparam vddio_from = 1
alterparam en_from = 1
alterparam en_to = 0
alterparam en_at = 0.1u
reset
tran 1n 2.1u
meas tran enabled_x find v(x_high) at=0.09u
let after = time ge 0.2u
let worst_x = max(max(vecmax(abs(v(x_low)) * after), vecmax(abs(v(x_high)) * after)), vecmax(abs(v(x_open)) * after))
let at_end = length(time) - 1
let end_iddq = 1e9 * max(max(abs(i(vsense_low)[at_end]), abs(i(vsense_high)[at_end])), abs(i(vsense_open)[at_end]))
echo "lsup_en_x1_collapse_enabled_x_v = $&enabled_x"
echo "lsup_en_x1_collapse_x_v = $&worst_x"
echo "lsup_en_x1_collapse_iddq_na = $&end_iddq"
.endc
.end
