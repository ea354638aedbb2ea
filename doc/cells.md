# Cell design

This document describes the circuit, sizing and layout of each cell of kite-shift, the hand analysis that sizes them and the benches that measure them after extraction. The datasheet of each cell gives its pins, timing and the figures that the last sign-off run measured, and the Hand analysis sets the hand figures beside the simulated ones.

The sizing and the drawing of each cell live together in kite_shift/cells/CELL.py, as the functions `size` and `draw`. They use the shared solvers of kite_shift.sizing and kite_shift.handcalc and the Canvas and device helpers of kite_shift.layout. What several cells share has a module of its own under kite_shift/cells, which no entry of the registry names. kite_shift.cells.up_shifter holds the up-shifter core, its sizing, edges, choice and drawing, for lsup_x1, lsup_en_x1 and lsup_x4. kite_shift.cells.down_shifter holds the receiving stage of lsdn_x1 and lsdn_x4, and kite_shift.cells.isolation_gate the gated inverter of iso_lo_x1 and iso_hi_x1. No cell module imports another cell module, and no shared module imports a cell module. `python3.11 -m kite_shift.sizing CELL` and `python3.11 -m kite_shift.layout CELL` look the cell up by its name in the registry of kite_shift.cells, which also holds its pins and function. The section Adding a cell lists the files that a new cell touches.

## lsup_x1

An inverter at VDD gives A_N. Two sg13_hv_nmos pull-downs, driven by A and A_N, fight a cross-coupled pair of sg13_hv_pmos at IOVDD, and an inverter at IOVDD buffers the latch node N1 to X. A diode-connected sg13_hv_pmos sits in series between each pull-up and its node. At the moment the latch flips, the diode passes only the current of a device just above its threshold, so the pull-down has to beat that current and not a PMOS at the full 3.6 V of gate drive. The kit's sg13g2_LevelUp is a plain latch.

`kite_shift.sizing` sizes the cell from the level-1 table and writes sizing/lsup_x1.toml, which the layout generator reads. The input inverter takes the KR that puts its switching threshold at VDD/2, and the pull-down is the narrowest whole number of fingers that flips the latch at the fight corners with margin against a 0.5 um pull-up. A test checks that cells/lsup_x1.cdl holds the same sizes. The Hand analysis sets the hand figures beside those simulated on the extracted cell at every corner, and says why the two differ.

The falling edge of X waits for N1 to rise through the diode-limited pull-up, so the latch and the output inverter are sized together. The whole latch is widened at the same pull-down to pull-up ratio, which charges N1 with more current and leaves the fight's ratio and the hand minimum VDD unchanged, and the output NMOS takes more fingers. The hand analysis gives the delay of both edges from the gate capacitance of the kit's model cards and level-1 currents, and the sizing takes the narrowest latch, then the fewest output fingers, that cuts release 1's fall to the share of the kit's sg13g2_LevelUp. It chose three times the latch and three fingers of MNX, and the section Latch and output stage of the Hand analysis gives the table.

Each pull-up and its diode are folded into one diffusion of four fingers, with the two drains on N1 or N2 at the ends and IOVDD in the middle, and a Metal2 strap joins the two inner nodes. Each pair sits above its pull-down, and the output inverter follows the latch directly, so that N1 stays short. Its coupling to N2, which moves the other way during the falling edge, is the largest part of N1's wiring.

## lsdn_x1

A thick-oxide inverter supplied from VDD receives A, which swings to IOVDD, and gives A_N. A thin-oxide inverter at VDD restores the edge and drives X. The receiving sg13_hv_nmos and sg13_hv_pmos sit in the ThickGateOx window of the core-side tier, the PMOS in the VDD NWell with its body at VDD. In the IOVDD NWell the body effect would lift its threshold to about VDD or above, and A_N could not rise.

No single stage supplied from VDD can switch at IOVDD/2, because its switching threshold stays below VDD - |VTP|. `kite_shift.sizing` therefore sizes the receiving inverter for the largest low-level noise margin at the slow corner. MN0 is one narrow finger, and MP0 takes fingers of the widest size that the window leaves in its row while one more finger still raises the level-1 NML by a millivolt. The output inverter has the sizes of the input inverter of lsup_x1. The Hand analysis shows the threshold that one stage cannot reach and the margins that the chosen one gives, beside the DC transfer curve of the extracted cell.

Magic grows ThickGateOx around a thick diffusion, so a thick device in the window keeps its diffusion inside the window by that much. `kite_shift.template.window_rows` gives the rows that such a device meets, window_nmos and window_pmos, and the layout function returns the window's x extent, which `Canvas.frame_properties` checks against the side clearance.

On a slow rising edge of A, X rises before A reaches half of IOVDD, so the rising delay is negative at the larger input transitions. `kite_shift.liberty` takes a negative delay only on an arc whose input swings further than its output, and never one earlier than the point at which the input ramp reaches its threshold.

## lsdn_x4

lsdn_x4 is lsdn_x1 with four times the drive. Its output inverter at VDD has four times the NMOS fingers of lsdn_x1's, eight full fingers of the core NMOS row, and the PMOS that the shared matched-inverter solver gives for the same KR, so that its switching threshold stays at VDD/2 at the typ corner.

The output inverter loads A_N with four times lsdn_x1's gate. MP0 charges A_N with only VDD on its gate, so a receiving stage kept at lsdn_x1's size would charge four times the gate on the same current, and each edge of A_N would take about that much longer. `kite_shift.cells.lsdn_x4` therefore takes the receiving inverter from lsdn_x1's solver and repeats it four times, MN0 in 4 fingers and MP0 in 32. KR stays that of lsdn_x1, and with it every critical voltage, and so does the current of the stage per um of the gate that it drives. The section lsdn_x4 of the Hand analysis gives that current and the critical voltages against the extracted cell.

The price is four times the gate capacitance on A, which the pad or the IOVDD driver that serves a down-shifter carries easily, and a ThickGateOx window that reaches to 35.4 um. The layout is lsdn_x1's with the output inverter moved to x = 40 um, beyond the wider window.

The Verilog model and the datasheet of lsdn_x4 read its tables at 0.12 pF, and those of lsdn_x1 at 0.03 pF. In the typ Liberty, with an input transition of 0.1 ns, lsdn_x4 follows A in 0.151 ns rising and 0.272 ns falling at 0.12 pF, against 0.158 ns and 0.287 ns for lsdn_x1 at 0.03 pF, so that at four times the load it switches as fast as lsdn_x1. The datasheet of lsdn_x4 gives its input capacitance and the figures of its specification rows.

## lsup_en_x1

lsup_en_x1 is an up-shifter with an enable of the IOVDD domain.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| A | input | VDD | data |
| EN | input | IOVDD | enable, active high |
| X | output | IOVDD | X = A & EN |

The cell reuses the up-shifting core of lsup_x1 at lsup_x1's sizes: the input inverter at VDD, the pull-downs MN1 and MN2, the diode-limited cross-coupled pull-ups and the output NMOS. Each pull-down stands on a foot, MNE1 or MNE2, whose gate is EN. An inverter at IOVDD gives EN_N, and X is the NOR of N1 and EN_N at IOVDD. With EN high the feet conduct, the hold device MNH is off and the NOR passes the inverse of N1, so the cell shifts A as lsup_x1 does.

With EN low the feet are off, so neither A nor A_N can pull a latch node, whatever VDD does and wherever an open A floats. MNH, driven by EN_N, pulls N2 low and so holds N1 high, and the NOR's NMOS on EN_N holds X low. No path then leads from IOVDD to VSS but leakage. Each pull-down has a foot of its own, because with a shared one an A between the rails would open MN1 and MN2 together and join N1 through them to the held N2.

`kite_shift.sizing` takes lsup_x1's core sizes and adds the gating. Each foot is the narrowest whole number of fingers that keeps the hand minimum VDD of the fight within the module's foot budget, a few millivolts above lsup_x1's. The series stack solver gives that minimum VDD with the foot's drop under the data device and the body effect that the drop adds to its threshold. In each series pull-up of the NOR, N1 drives the device at IOVDD, which has no body effect, and EN_N the device next to X. The NOR takes the number of series pull-ups, and their width in steps of 50 nm, that puts its switching threshold for N1 nearest that of lsup_x1's output inverter. Whole fingers of the row's width alone would leave it about 70 mV away once MNX has three fingers. The enable inverter switches at IOVDD/2, and the hold device is one finger of the row. `kite_shift.layout` draws the core with lsup_x1's code, places MNE2 between the pull-downs and MNE1 before MN1, and leaves the pull-down sources off the VSS rail for the feet. EN runs on Metal2 below the straps of the folded pull-ups. The section lsup_en_x1 of the Hand analysis sets the hand figures beside the simulated ones.

## lsup_x4

lsup_x4 is an up-shifter whose X drives the padres pin of sg13g2_IOPadAnalog, about 15 pF with the bond pad and package.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| A | input | VDD | data |
| X | output | IOVDD | X = A |

The cell reuses the core of lsup_x1 and its output inverter MNX and MPX at lsup_x1's sizes, so that N1 carries the load it carries in lsup_x1 and the fight is the same. Two more inverters at IOVDD follow, the middle stage MNB and MPB and the last stage MNO and MPO, three from N1 to X in all.

The last stage is sized for the pad's load and not as a multiple of lsup_x1's output. The tapered-buffer solver of `kite_shift.sizing` gives each of its devices the larger of two widths from the level-1 current of a device with its gate stepped to IOVDD. One brings X through half of IOVDD at both fight corners within half of what the lsup_x4_fight_delay row leaves after the lsup_x1_fight_delay row, which bounds the core. The other keeps the transition from 10 % to 90 % at the slow corner within half of X's limit. The middle stage takes the geometric mean of the first and last stages. X drives a pad rather than a cell input, so its transition limit in the registry is the 20 ns of the fight-delay row and not the library's, and the registry gives the cell a load grid that reaches past the pad's load.

`kite_shift.layout` draws the core with lsup_x1's code and places the three stages to its right in the pad-side tier, each from where the diffusions before it end, so that they follow as the latch grows. The solver sizes the middle and last stages for the room that the row leaves beyond the furthest the core may reach, and the drawing fails if the last stage comes within the side clearance of the right edge. N1 runs on the first track of the pad-side tier to the first stage, B1 on the second track to the middle stage and B2 on the first track to the last stage. A Metal2 run joins the drains of the last stage in each row, and the X pin is the strap between the two runs at the first NMOS drain. The section lsup_x4 of the Hand analysis sets the hand delay and transition of the last stage beside the simulated ones.

The datasheet of lsup_x4 gives the minimum VDD and the fight delay that the sign-off run measured with 15 pF on X, and the Hand analysis gives the simulated delay and transition of each edge on that load at every corner. At the slow corner X settles last, so that corner sets the minimum VDD. There the buffer's edge takes most of the 20 ns in which the fight bench lets X follow A, which is why the last stage keeps its transition within half of X's limit rather than a larger share.

## fill_pitch

fill_pitch holds the rails, wells and ties of one pad slot and no transistor. Magic's extraction has no well junction, so an extracted fill_pitch draws no current at all. The fill bench therefore adds the junction of each NWell band to the substrate, with the kit's ddnwpsub diode, whose terminals are an NWell and the substrate, sized from the drawn band. `kite_shift.wells` writes these junctions to benches/wells.inc, and the static and enable benches add them to the shifters as well. The fill bench stands in for the logic and arcs checks of fill_pitch, which has no signal pin.

## iso_lo_x1

iso_lo_x1 is a clamp-low isolation cell in the VDD domain. A two-input NAND at VDD drives an inverter at VDD to X, so that X = A & ISO_N. While ISO_N is low, MPI holds the NAND output at VDD and X stays low, and A may sit at any level between the rails. The data device MNA sits above the enable device MNI in the NAND's series stack, so MNI, with its gate at VSS, cuts the stack whatever level A takes. All six devices are thin-oxide and lie in the core-side tier. The pad-side tier holds only the rails, the IOVDD well and the ties, and IOVDD serves no device of the cell.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| A | input | VDD | data |
| ISO_N | input | VDD | isolation enable, active low |
| X | output | VDD | A & ISO_N, low while ISO_N is low |

`kite_shift.sizing` writes sizing/iso_lo_x1.toml. The pull-ups MPA and MPI take the full finger of the core PMOS row. The solver for series stacks finds the source voltage of MNA with A and the NAND output both at VDD/2, and the threshold of MNA, raised there by the body effect, gives the KR that puts the NAND's switching threshold for A at VDD/2 at the typ corner. The stack width follows from that KR, and a test checks that cells/iso_lo_x1.cdl holds the same sizes. The output inverter has the sizes of the input inverter of lsup_x1. In the layout the stack and the two pull-ups each share one diffusion, with the ISO_N gates on the left and the A gates on the right, and a poly column joins each NMOS gate to its PMOS gate.

The datasheet of iso_lo_x1 gives the clamp, the VDD current and the noise margins that the sign-off run measured, and its delays at the entry of the Verilog model. With A at either rail the same run printed X within 0.1 uV and the VDD current within 0.07 nA of the case with A at VDD/2 at every corner.

## iso_hi_x1

iso_hi_x1 is a clamp-high isolation cell in the VDD domain. A two-input NOR at VDD drives an inverter at VDD to X, so that X = A | ISO. While ISO is high, MNI holds the NOR output low and X stays high, and A may sit at any level between the rails. In the NOR's series pull-up the enable device MPI, gated by ISO, sits next to VDD and the data device MPA, gated by A, below it, so MPI cuts the stack whatever level A takes. All six devices are thin-oxide and lie in the core-side tier, and IOVDD serves no device of the cell.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| A | input | VDD | data |
| ISO | input | VDD | isolation enable, active high |
| X | output | VDD | A \| ISO, high while ISO is high |

`kite_shift.cells.iso_hi_x1` sizes the cell as the dual of iso_lo_x1. Measured down from VDD the PMOS stack is a series stack of the same form as the NMOS stack of iso_lo_x1, so the same solver finds the drop across MPI with A and the NOR output at VDD/2, and the threshold of MPA raised there by the body effect. That threshold gives the KR that puts the NOR's switching threshold for A at VDD/2 at the typ corner. The stack takes the full finger of the core PMOS row and the pull-downs MNA and MNI the width that gives this KR. The output inverter has one finger of the core NMOS row in MNX and the MPX that puts its threshold at VDD/2, about the drive of the output stage of the kit's sg13g2_or2_1, so that the cell's energy per cycle stays near that gate's. The layout is that of iso_lo_x1 with the rows of the stack exchanged, the ISO gates on the left and the A gates on the right.

The isolation bench holds ISO high with A at VDD/2 and prints the drop of X below VDD and the VDD current of the cell with the junction of its VDD NWell band, and the same with A at each rail. The vtc bench sweeps A with ISO low for the hand analysis.

The datasheet of iso_hi_x1 gives the clamp and the VDD current that the sign-off run measured, and its delays at the entry of the Verilog model. The Comparison with the kit's cells sets its delays and energy beside those of sg13g2_or2_1.

## iso_latch_x1

iso_latch_x1 is a latching isolation cell in the VDD domain. While ISO_N is high, a clocked inverter drives the storage node S from A and X follows A through the output inverter. When ISO_N falls, the clocked inverter turns off and a second clocked inverter, the keeper, closes the loop through the loop inverter, so X holds the last value of A while A floats, sits at any level between the rails or its domain is off.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| A | input | VDD | data |
| ISO_N | input | VDD | isolation enable, active low, holds X while low |
| X | output | VDD | follows A while ISO_N is high, holds while it is low |

| Stage | Devices | Role |
|---|---|---|
| enable inverter | MNI, MPI | ISO from ISO_N |
| input clocked inverter | MNA, MNE, MPA, MPE | drives S from A while ISO_N is high |
| keeper | MNK, MNH, MPK, MPH | drives S from S_N while ISO_N is low |
| loop inverter | MNL, MPL | S_N from S |
| output inverter | MNX, MPX | X from S |

The A gates sit in the devices next to the rails, MNA and MPA, and the enable gates in the inner ones, MNE and MPE, so that with ISO_N low no level of A opens a path between the rails. The keeper takes S_N from a loop inverter of its own rather than from X, so that the load on X does not slow the loop and the setup and hold of A do not depend on the output load.

`kite_shift.cells.iso_latch_x1` sizes the input stage for a switching threshold of A at VDD/2 at the typ corner, with the body effect of MNE and MPE from the series-stack solver. The keeper is made of the narrowest fingers whose drain via stays inside its Metal1 strip, and takes the shortest length, in 10 nm steps, that the input stage overwrites at every corner. When A moves just before ISO_N falls, both stages conduct for a moment, the input stage towards the new level and the keeper towards the old one. With every gate of both fully on, the level of S at which their currents balance must lie 0.10 V beyond the unity-gain point of the loop inverter, so that the loop inverter reads the new level. While the cell holds, the keeper supplies all the leakage at S, and it must carry the bound of the iso_latch_x1_float_iddq row with S inside the loop inverter's noise margins. The enable and output inverters take one full finger of the core NMOS row and the loop inverter one narrow finger, each with the PMOS that puts its threshold at VDD/2.

The isolation bench stores a low and then a high. After each fall of ISO_N, A moves to VDD/2, and X is judged 20 us after ISO_N fell, long enough at 125 C for the leakage of the off input stage to move an S that no keeper held far beyond the 0.1 V of the hold row. The VDD current is the mean over the last tenth of each hold, because a single point of the transient carries a few nA of integration noise through the capacitance of the well. The same figures with A at each rail are printed beside them.

Setup and hold of A against the falling ISO_N and the minimum high pulse of ISO_N come from the characteriser's own search on the extracted cell, which Characterisation and views describes in its section Latches. The sign-off simulates each of them again.

The datasheet of iso_latch_x1 gives the hold of X and the VDD current that the sign-off run measured, and the setup, hold and minimum high pulse at the entry of the Verilog checks at every corner.

## Hand analysis

`kite_shift.fit` fits KP, VT0, gamma, 2 phi_F and lambda of the four MOS devices to the kit's models at each corner, from ngspice DC sweeps, and writes handcalc/level1.toml. `kite_shift.handcalc` holds the level-1 equations of Ayers, Digital Integrated Circuits, second edition. They give the switching threshold from KR and its inverse, VIL and VIH at the unity-gain points, the noise margins and the body effect, and a solver for series stacks. `make test` prints the switching thresholds of the book's three-input NAND beside the book's figures. `make report` simulates the vtc, fight and isolation benches at every corner and writes the Hand analysis.

## Benches

The benches in benches/ are plain ngspice decks that `signoff` runs on the extracted netlists at every corner, with VDD from `{vdd}` and IOVDD from `{vddio}`.

| Bench | Figures |
|---|---|
| fight | lowest VDD at which X follows A both ways within 20 ns, found by bisection in one deck, and the slower delay at the corner, for lsup_x1, for lsup_en_x1 with EN high and for lsup_x4 with 15 pF on X, whose delay and transition of each edge it prints as well |
| vtc | transient VIH and VIL with both noise margins and the DC VIH for comparison, for lsup_x1 and for lsup_en_x1 with EN high, and the critical voltages of lsup_x1's input inverter |
| static | worst static current of any rail in any input state, with each cell on rails of its own |
| enable | lsup_en_x1 with EN low: X and the IOVDD current with VDD at 0 V and A at 0 V or open, and the highest X while VDD ramps up in 1 us |

The fight and vtc benches run a separate search for each cell within one transient, each on its own input and, in the fight, its own VDD.

The enable bench runs three copies of lsup_en_x1 side by side, with A held low, A held at VDD and A open. The open input has 1 Tohm to ground, so that the operating point exists and a transient moves it by coupling alone. Each figure of X is its distance from ground. The bench also simulates power-up in either order and a collapse of VDD, each supply moving in 1 us with EN low, and prints the highest X and the IOVDD current 0.5 us after the last ramp, without a limit. The collapse starts with EN high and X high, drops EN and then VDD, and takes the highest X after EN fell. The run of `signoff run signoff/kite_shift.toml` on the committed views gave these figures, the highest over the five corners.

| Sequence, EN low | Highest X | IOVDD current at the end |
|---|---|---|
| VDD first, then IOVDD | 59 mV, at fight_cold, with IOVDD near 0.4 V and below the thresholds | 4.0 nA, at fight_hot |
| IOVDD first, then VDD | 58 mV, at fight_cold, with IOVDD near 0.4 V and below the thresholds | 2.1 nA, at fight_hot |
| VDD collapsing | 5.2 uV, at fast | 2.0 nA, at fight_hot |

| Bench | Figures of the isolation cells |
|---|---|
| vtc | VM, VIL, VIH and both noise margins of the DC transfer curve from A to X of iso_lo_x1 with ISO_N high and of iso_hi_x1 with ISO low, and the critical voltages of the NAND and the NOR |
| isolation | X and the VDD current of iso_lo_x1 with ISO_N low and of iso_hi_x1 with ISO high, A at VDD/2, which the rows take, and the same with A at each rail |
| isolation | the distance of X of iso_latch_x1 from each stored level and its VDD current, 20 us after ISO_N fell with A at VDD/2, which the rows take, the same with A at each rail, and the critical voltages of its input stage with ISO_N high |

The isolation bench gives each cell a VDD source of its own, so that the current of one cell is read alone, and adds the junction of the VDD NWell band as the static bench does.

An up-shifter's input thresholds are transient, because a DC sweep lets the latch flip through leakage. VIH is the lowest high level of A that X follows within 20 ns. VIL is the highest level to which A can fall from VDD with X falling within 20 ns and a low X staying low. The unit tests run each bench on a behavioural stub whose thresholds, delay and currents are known.

The vtc bench sweeps A of lsdn_x1 from 0 to IOVDD in DC, and then A of lsdn_x4, which has an input of its own. VIL and VIH are the points of unity gain of X, VM is where X crosses VDD/2, NML is VIL and NMH is IOVDD less VIH. It also prints the critical voltages of each receiving inverter from A_N. The static bench gives lsdn_x1 and lsdn_x4 supplies of their own, so that the worst rail current of each is not summed with that of another cell.

## Adding a cell

The registry in kite_shift/cells/__init__.py is the one list of cells. Besides its section in this document, a new cell touches these files.

| File | What the new cell adds |
|---|---|
| cells/CELL.cdl | the schematic, written by hand, with the sizes that its module gives |
| kite_shift/cells/CELL.py | `draw`, `size` for a cell with transistors, and its section of the Hand analysis |
| benches/*.sp | the lines that instantiate the cell in each bench that measures its rows |
| kite_shift/cells/__init__.py | the registry entry with its kind, pins, functions and description, and where they apply its enable pin, kit counterpart, load grid and the meanings and notes of its specification rows |
| blocks/strip/strip.v | an instance in the strip block |
| signoff/kite_shift.toml | the cell in `[library] cells` and a `[[cell]]` entry whose ports are its pins and then its supplies, in registry order |

Once the cell is built, its lines leave signoff/pending.

Everything else follows from the registry. The Makefile takes CELLS, LOGIC_CELLS and SIZED from `python3.11 -m kite_shift.cells list`, with `--logic` for the cells with a signal pin and `--sized` for those whose module sizes them. The cell is therefore sized, drawn, extracted and characterised, and it enters the library LEF in registry order, the wells include, the Liberty, the Verilog and the datasheets. An entry with a kit counterpart enters the Comparison with the kit's cells. A unit test holds the sign-off configuration against the registry and fails while a cell or a port list differs, and another holds the Makefile's lists equal to the registry's.
