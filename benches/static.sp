static supply current of each cell in each input state

.include $ROOT/benches/wells.inc

.param level = 0
.param level_en = 0

vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
vvss vss 0 0
va a 0 {level * vdd}

xlsup_x1 a x vdd iovdd vss lsup_x1
xlsup_x1_wells vdd iovdd vss lsup_x1_wells

vlsdn_vdd lsdn_vdd 0 {vdd}
vlsdn_iovdd lsdn_iovdd 0 {vddio}
vlsdn_vss lsdn_vss 0 0
vlsdn_a lsdn_a 0 {level * vddio}
xlsdn_x1 lsdn_a lsdn_x lsdn_vdd lsdn_iovdd lsdn_vss lsdn_x1
xlsdn_x1_wells lsdn_vdd lsdn_iovdd lsdn_vss lsdn_x1_wells

vlsdn4_vdd lsdn4_vdd 0 {vdd}
vlsdn4_iovdd lsdn4_iovdd 0 {vddio}
vlsdn4_vss lsdn4_vss 0 0
vlsdn4_a lsdn4_a 0 {level * vddio}
xlsdn_x4 lsdn4_a lsdn4_x lsdn4_vdd lsdn4_iovdd lsdn4_vss lsdn_x4
xlsdn_x4_wells lsdn4_vdd lsdn4_iovdd lsdn4_vss lsdn_x4_wells

* lsup_en_x1 on rails of its own, with EN swinging to IOVDD
vvdd_en vdd_en 0 {vdd}
viovdd_en iovdd_en 0 {vddio}
vvss_en vss_en 0 0
ven en 0 {level_en * vddio}

xlsup_en_x1 a en x_en vdd_en iovdd_en vss_en lsup_en_x1
xlsup_en_x1_wells vdd_en iovdd_en vss_en lsup_en_x1_wells

* lsup_x4 on rails of its own
vvdd_x4 vdd_x4 0 {vdd}
viovdd_x4 iovdd_x4 0 {vddio}
vvss_x4 vss_x4 0 0
va_x4 a_x4 0 {level * vdd}

xlsup_x4 a_x4 x_x4 vdd_x4 iovdd_x4 vss_x4 lsup_x4
xlsup_x4_wells vdd_x4 iovdd_x4 vss_x4 lsup_x4_wells

.control
set noaskquit

* the inputs set the latch, so each state has one operating point; a transient
* would reach it only after milliseconds of leakage charging the diode nodes
set worst = 0
set worst_en = 0
foreach state 0 1
  foreach state_en 0 1
    alterparam level = $state
    alterparam level_en = $state_en
    reset
    op
    let core = i(vvdd)
    let pad = i(viovdd)
    let ground = i(vvss)
    let largest = 1e9 * max(max(abs(core), abs(pad)), max(abs(ground), $worst * 1e-9))
    set worst = $&largest
    let core = i(vvdd_en)
    let pad = i(viovdd_en)
    let ground = i(vvss_en)
    let largest = 1e9 * max(max(abs(core), abs(pad)), max(abs(ground), $worst_en * 1e-9))
    set worst_en = $&largest
  end
end
echo "lsup_x1_iddq_na = $worst"

* lsdn_x1 and lsdn_x4, each on its own supplies, with a at 0 or iovdd
set lsdn_worst = 0
set lsdn4_worst = 0
foreach state 0 1
  alterparam level = $state
  reset
  op
  let core = i(vlsdn_vdd)
  let pad = i(vlsdn_iovdd)
  let ground = i(vlsdn_vss)
  let largest = 1e9 * max(max(abs(core), abs(pad)), max(abs(ground), $lsdn_worst * 1e-9))
  set lsdn_worst = $&largest
  let core = i(vlsdn4_vdd)
  let pad = i(vlsdn4_iovdd)
  let ground = i(vlsdn4_vss)
  let largest = 1e9 * max(max(abs(core), abs(pad)), max(abs(ground), $lsdn4_worst * 1e-9))
  set lsdn4_worst = $&largest
end
echo "lsdn_x1_iddq_na = $lsdn_worst"
echo "lsdn_x4_iddq_na = $lsdn4_worst"

echo "lsup_en_x1_iddq_na = $worst_en"

* lsup_x4 with a at 0 or vdd
set worst_x4 = 0
foreach state 0 1
  alterparam level = $state
  reset
  op
  let core = i(vvdd_x4)
  let pad = i(viovdd_x4)
  let ground = i(vvss_x4)
  let largest = 1e9 * max(max(abs(core), abs(pad)), max(abs(ground), $worst_x4 * 1e-9))
  set worst_x4 = $&largest
end
echo "lsup_x4_iddq_na = $worst_x4"
.endc
.end
