rail-to-rail leakage of the filler cells, with the junctions of their NWell bands

.include $ROOT/benches/wells.inc

vvdd vdd 0 {vdd}
viovdd iovdd 0 {vddio}
vvss vss 0 0

xfill_pitch vdd iovdd vss fill_pitch
xfill_pitch_wells vdd iovdd vss fill_pitch_wells

.control
set noaskquit
op
let core = abs(i(vvdd))
let pad = abs(i(viovdd))
let ground = abs(i(vvss))
let worst = 1e9 * max(max(core, pad), ground)
echo "fill_pitch_leak_na = $&worst"
.endc
.end
