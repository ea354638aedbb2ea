# kite-shift

kite-shift is a library of level shifters between 1.2 V and 3.3 V and of isolation cells for IHP SG13G2. Every cell is one signal pad of the kit's IO library wide and sits in a strip between the sg13g2_io ring and the core. Each cell carries the VDD, IOVDD and VSS rails across its whole width, so that the cells abut along the strip.

## Building and testing

On a fresh machine with the tools below, two commands build the library and pass the tests.

```
make
make test
```

`make` fits the level-1 table, sizes the cells, writes one Magic Tcl script per cell into build/layout, runs Magic in batch on it and leaves GDS in build/gds and LEF in build/lef. It then extracts each cell with `signoff extract`, characterises the extracted netlists with ngspice and writes Liberty to build/lib and Verilog to build/verilog. `make test` makes a Python environment in build/venv with the test dependencies of pyproject.toml, once, and then runs the unit tests, rebuilds every cell and the routed strip block from source, checks the block's supply domains and runs `signoff run signoff/kite_shift.toml`. Only the last line `SIGNOFF PASS` of that command means signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending.

| Target | Result |
|---|---|
| `make` | build/gds, build/lef, the site LEF, build/lib and build/verilog |
| `make test` | unit tests and the whole sign-off run |
| `make extract` | build/extracted/CELL.spice, the netlist that characterisation simulates |
| `make report` | doc/hand_analysis.md, from simulations of the extracted cell |
| `make datasheets` | doc/datasheets/CELL.md, from build/lib and the last sign-off run |
| `make crosscheck` | compares Liberty energies and transitions with a second simulation |
| `make compare` | doc/kit_comparison.md, the kite cells beside the kit's |
| `make ring` | the routed strip block in build/block |
| `make domains` | the supply-domain check of the strip block |
| `make views` | copies the built Tcl scripts, LEF, Liberty, Verilog, level-1 table, sizes and well include into layout/, lef/, lib/, verilog/, handcalc/, sizing/ and benches/ |
| `make clean` | removes build/ |

Magic writes the whole net of each pin into its LEF, gate poly included. `kite_shift.abstract` then cuts each pin down to the shapes under its labelled ports, the Metal2 pin of a signal and the Metal1 rail of a supply with the Metal3 strap of IOVDD, and writes the rest of the cell's metal as OBS. It refuses a pin whose shapes do not cover its port.

The characterisation and `make report` run as many ngspice processes side by side as the machine has cores. `JOBS=3` on the make command line holds them to three.

After a change to a cell, `make views` refreshes the committed views, and the result is committed. CI never runs it, and the sign-off compares the committed views with the ones just built.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, routing, logic, Liberty, arcs and spec rows |
| Magic 8.3 | draws each cell from its Tcl script and writes GDS and LEF |
| OpenROAD-flow-scripts | places and routes the strip block, with OpenROAD, Yosys and KLayout |
| ngspice 45 | simulates the extracted netlists |
| Icarus Verilog 13.0 | runs the power-aware Verilog models in the unit tests |
| Python 3.11 | the generators in `kite_shift`, with pytest for the unit tests, installed by `make test` |
| IHP SG13G2 | the process kit under `$PDK_ROOT` |

## Cells

| Cell | Function | Input domain | Output domain |
|---|---|---|---|
| lsup_x1 | X = A | A at VDD | IOVDD |
| lsdn_x1 | X = A | A at IOVDD | VDD |

| lsup_en_x1 | X = A & EN | A at VDD, EN at IOVDD | IOVDD |
| fill_pitch | rails, wells and ties only | | |
| iso_lo_x1 | X = A & ISO_N | VDD | VDD |

The other cells of the library are listed in signoff/pending until they are drawn.

### lsup_x1

An inverter at VDD gives A_N. Two sg13_hv_nmos pull-downs, driven by A and A_N, fight a cross-coupled pair of sg13_hv_pmos at IOVDD, and an inverter at IOVDD buffers the latch node N1 to X. A diode-connected sg13_hv_pmos sits in series between each pull-up and its node. At the moment the latch flips, the diode passes only the current of a device just above its threshold, so the pull-down has to beat that current and not a PMOS at the full 3.6 V of gate drive. The kit's sg13g2_LevelUp is a plain latch.

`kite_shift.sizing` sizes the cell from the level-1 table and writes sizing/lsup_x1.toml, which the layout generator reads. The input inverter takes the KR that puts its switching threshold at VDD/2, and the pull-down is the narrowest whole number of fingers that flips the latch at the fight corners with margin. A test checks that cells/lsup_x1.cdl holds the same sizes. doc/hand_analysis.md sets the hand figures beside those simulated on the extracted cell at every corner, and says why the two differ.

### lsdn_x1

A thick-oxide inverter supplied from VDD receives A, which swings to IOVDD, and gives A_N. A thin-oxide inverter at VDD restores the edge and drives X. The receiving sg13_hv_nmos and sg13_hv_pmos sit in the ThickGateOx window of the core-side tier, the PMOS in the VDD NWell with its body at VDD. In the IOVDD NWell the body effect would lift its threshold to about VDD or above, and A_N could not rise.

No single stage supplied from VDD can switch at IOVDD/2, because its switching threshold stays below VDD - |VTP|. `kite_shift.sizing` therefore sizes the receiving inverter for the largest low-level noise margin at the slow corner. MN0 is one narrow finger, and MP0 takes fingers of the widest size that the window leaves in its row while one more finger still raises the level-1 NML by a millivolt. The output inverter has the sizes of the input inverter of lsup_x1. doc/hand_analysis.md shows the threshold that one stage cannot reach and the margins that the chosen one gives, beside the DC transfer curve of the extracted cell.

Magic grows ThickGateOx around a thick diffusion, so a thick device in the window keeps its diffusion inside the window by that much. `kite_shift.template.window_rows` gives the rows that such a device meets, window_nmos and window_pmos, and the layout function returns the window's x extent, which `Canvas.frame_properties` checks against the side clearance.

On a slow rising edge of A, X rises before A reaches half of IOVDD, so the rising delay is negative at the larger input transitions. `kite_shift.liberty` takes a negative delay only on an arc whose input swings further than its output, and never one earlier than the point at which the input ramp reaches its threshold.

### lsup_en_x1

lsup_en_x1 is an up-shifter with an enable of the IOVDD domain.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| A | input | VDD | data |
| EN | input | IOVDD | enable, active high |
| X | output | IOVDD | X = A & EN |

The cell reuses the up-shifting core of lsup_x1 at lsup_x1's sizes: the input inverter at VDD, the pull-downs MN1 and MN2 and the diode-limited cross-coupled pull-ups. Each pull-down stands on a foot, MNE1 or MNE2, whose gate is EN. An inverter at IOVDD gives EN_N, and X is the NOR of N1 and EN_N at IOVDD. With EN high the feet conduct, the hold device MNH is off and the NOR passes the inverse of N1, so the cell shifts A as lsup_x1 does.

With EN low the feet are off, so neither A nor A_N can pull a latch node, whatever VDD does and wherever an open A floats. MNH, driven by EN_N, pulls N2 low and so holds N1 high, and the NOR's NMOS on EN_N holds X low. No path then leads from IOVDD to VSS but leakage. Each pull-down has a foot of its own, because with a shared one an A between the rails would open MN1 and MN2 together and join N1 through them to the held N2.

`kite_shift.sizing` takes lsup_x1's core sizes and adds the gating. Each foot is the narrowest whole number of fingers that keeps the hand minimum VDD of the fight within the module's foot budget, a few millivolts above lsup_x1's. The series stack solver gives that minimum VDD with the foot's drop under the data device and the body effect that the drop adds to its threshold. In each series pull-up of the NOR, N1 drives the device at IOVDD, which has no body effect, and EN_N the device next to X. Each takes the whole number of fingers that puts the NOR's switching threshold for N1 nearest that of lsup_x1's output inverter. The enable inverter switches at IOVDD/2, and the hold device is one finger of the row. `kite_shift.layout` draws the core with lsup_x1's code and leaves the pull-down sources off the VSS rail for the feet. The section lsup_en_x1 of the Hand analysis sets the hand figures beside the simulated ones.

### fill_pitch

fill_pitch holds the rails, wells and ties of one pad slot and no transistor. Magic's extraction has no well junction, so an extracted fill_pitch draws no current at all. The fill bench therefore adds the junction of each NWell band to the substrate, with the kit's ddnwpsub diode, whose terminals are an NWell and the substrate, sized from the drawn band. `kite_shift.wells` writes these junctions to benches/wells.inc, and the static and enable benches add them to the shifters as well. The fill bench stands in for the logic and arcs checks of fill_pitch, which has no signal pin.

### iso_lo_x1

iso_lo_x1 is a clamp-low isolation cell in the VDD domain. A two-input NAND at VDD drives an inverter at VDD to X, so that X = A & ISO_N. While ISO_N is low, MPI holds the NAND output at VDD and X stays low, and A may sit at any level between the rails. The data device MNA sits above the enable device MNI in the NAND's series stack, so MNI, with its gate at VSS, cuts the stack whatever level A takes. All six devices are thin-oxide and lie in the core-side tier. The pad-side tier holds only the rails, the IOVDD well and the ties, and IOVDD serves no device of the cell.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| A | input | VDD | data |
| ISO_N | input | VDD | isolation enable, active low |
| X | output | VDD | A & ISO_N, low while ISO_N is low |

`kite_shift.sizing` writes sizing/iso_lo_x1.toml. The pull-ups MPA and MPI take the full finger of the core PMOS row. The solver for series stacks finds the source voltage of MNA with A and the NAND output both at VDD/2, and the threshold of MNA, raised there by the body effect, gives the KR that puts the NAND's switching threshold for A at VDD/2 at the typ corner. The stack width follows from that KR, and a test checks that cells/iso_lo_x1.cdl holds the same sizes. The output inverter has the sizes of the input inverter of lsup_x1. In the layout the stack and the two pull-ups each share one diffusion, with the ISO_N gates on the left and the A gates on the right, and a poly column joins each NMOS gate to its PMOS gate.

The run of `signoff run signoff/kite_shift.toml` that the datasheet quotes measured X at most 8.7 uV from VSS and a VDD current of at most 14.1 nA with ISO_N low and A at VDD/2, the larger figures at fight_hot. With A at either rail the same run printed X within 0.1 uV and the VDD current within 0.07 nA of the VDD/2 case at every corner. Both noise margins of the DC transfer curve from A to X lie at 0.48 V or more at every corner. The same run gives iso_lo_x1 an area of 907.2 um², one full pad slot, as it gives lsup_x1. In the typ Liberty, at the table entry of the Verilog model (input transition 0.1 ns, load 0.03 pF), X follows A in 0.172 ns rising and 0.145 ns falling, against 0.474 ns and 1.381 ns for lsup_x1 at the same entry.

## Hand analysis

`kite_shift.fit` fits KP, VT0, gamma, 2 phi_F and lambda of the four MOS devices to the kit's models at each corner, from ngspice DC sweeps, and writes handcalc/level1.toml. `kite_shift.handcalc` holds the level-1 equations of Ayers, Digital Integrated Circuits, second edition: the switching threshold from KR and its inverse, VIL and VIH at the unity-gain points, the noise margins, the body effect and a solver for series stacks. `make test` prints the switching thresholds of the book's three-input NAND beside the book's figures. `make report` simulates the vtc and fight benches at every corner and writes doc/hand_analysis.md.

## Benches

The benches in benches/ are plain ngspice decks that `signoff` runs on the extracted netlists at every corner, with VDD from `{vdd}` and IOVDD from `{vddio}`.

| Bench | Figures |
|---|---|
| fight | lowest VDD at which X follows A both ways within 20 ns, found by bisection in one deck, and the slower delay at the corner, for lsup_x1 and for lsup_en_x1 with EN high |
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

| Bench | Figures of iso_lo_x1 |
|---|---|
| vtc | VM, VIL, VIH and both noise margins of the DC transfer curve from A to X with ISO_N high, and the critical voltages of the NAND |
| isolation | X and the VDD current with ISO_N low and A at VDD/2, which the rows take, and the same with A at each rail |

The isolation bench gives each cell a VDD source of its own, so that the current of one cell is read alone, and adds the junction of the VDD NWell band as the static bench does.

An up-shifter's input thresholds are transient, because a DC sweep lets the latch flip through leakage. VIH is the lowest high level of A that X follows within 20 ns. VIL is the highest level to which A can fall from VDD with X falling within 20 ns and a low X staying low. The unit tests run each bench on a behavioural stub whose thresholds, delay and currents are known.

The vtc bench sweeps A of lsdn_x1 from 0 to IOVDD in DC. VIL and VIH are the points of unity gain of X, VM is where X crosses VDD/2, NML is VIL and NMH is IOVDD less VIH. It also prints the critical voltages of the receiving inverter from A_N. The static bench gives lsdn_x1 supplies of its own, so that its worst rail current is not summed with that of lsup_x1.

## Characterisation and views

`kite_shift.characterise` simulates build/extracted/CELL.spice, the netlist that `signoff extract` writes, with the kit's corner libraries. Each ngspice process runs one thread and one cell, arc and corner, and sweeps the whole grid of input transition and load inside one deck. The input is a straight ramp. Delays run from 50 % of the input swing to 50 % of the output swing, each referred to its own rail, and transitions from 10 % to 90 %, as in the kit's IO library.

| Figure | Definition |
|---|---|
| Delay and transition | tables over input transitions of 0.02 to 2 ns and loads of 2 fF to 0.2 pF |
| Input capacitance | charge drawn from the input over one edge, divided by the swing |
| Leakage | DC operating point of each input state, per supply pin, with the gate current through a high input counted on that input's supply |
| Energy | charge from each supply over the edge times its voltage, less its leakage over the window, less the load's C V² on the supply that charges it |

An arc of a cell with more than one input is characterised with the other inputs at the level that lets the arc's input through, A to X of lsup_en_x1 with EN high and EN to X with A high, and the datasheets state that level beside the condition.

`kite_shift.liberty` writes one library per Liberty corner of the specification to build/lib, with a voltage_map for VDD, IOVDD and VSS, pg_pin groups, a related power and ground pin on every signal pin, and the level-shifter attributes. An enable pin carries level_shifter_enable_pin and the input_voltage_range of its own domain, which for EN is IOVDD's rather than the cell's VDD range. Every cell carries dont_use, so that synthesis never maps logic onto it. `kite_shift.views` writes Verilog models to build/verilog, whose specify delays are min:typ:max triples read from the fast, typ and slow libraries at one table entry, the second input transition and the third load. The supply ports appear under `USE_POWER_PINS`. With them, each input counts only while its own supply is up and each output drives only while its own is, so lsup_en_x1's model holds X low from a low EN while VDD is off, as the cell does. The datasheets in doc/datasheets show the same entry at every corner and the specification rows measured by the last sign-off run.

`kite_shift.crosscheck` repeats two kinds of figure that the sign-off does not bound tightly. It toggles the input of each arc of each shifter and of iso_lo_x1 for several periods, with the other inputs at their enabling level, and compares the energy per cycle from each supply with the arc's rise and fall energies plus the leakage of the states it passes through and the load's C V², within 10 %. It also simulates the output transitions at max_capacitance and compares them with the tables, within 5 %. Of a latch it toggles only the transparent arc, A to X of iso_latch_x1 with ISO_N high, because the enable moves the output once and then no more.

### Latches

A latch cell names its data and enable pins in the `latch` field of its descriptor in `kite_shift.cells`, and its output has the function IQ. The other cells leave the field empty. iso_latch_x1 is characterised this way once it is in the registry.

| Arc or figure | Condition |
|---|---|
| A to X, combinational | ISO_N high, so that the latch is transparent |
| ISO_N to X, rising_edge | A moved to the other level while ISO_N was low, so that X starts at the other rail |
| Leakage | two open states and four closed ones, each closed level of A with either stored level, which the condition names by X |
| Setup and hold of A against the falling ISO_N | rise and fall constraint tables over the transition of ISO_N (index_1) and of A (index_2), 0.02, 0.3 and 2 ns each |
| Minimum high pulse of ISO_N | a table over the transition of ISO_N |

An operating point cannot choose between the two stored levels. The leakage deck therefore gives each state a copy of the cell on supplies of its own, and one DC sweep leads each copy there from its open state. ISO_N falls with A at the stored level, and A then moves to the level of the state. The deck fails if X does not end within 1 % of the stored rail.

Setup and hold come from one search for each data edge and grid point. A moves at an offset before ISO_N falls, both taken at 50 %, and back to its old level long after, and the edge counts as stored when X ends within 10 % of the new rail. Bisection narrows the offset to a bracket no wider than 1 % of its smaller end, or 0.1 ps near zero, between the shortest offset found to store the edge and the longest found not to. The bracket holds the capture instant of that edge. X carries 2 fF, the smallest load of the delay tables, during the search.

| Constraint | Definition |
|---|---|
| Setup | the upper end of the bracket, the shortest offset found that stores the edge |
| Hold | the negated lower end of the bracket, the earliest crossing after the fall of ISO_N found to leave the stored level alone |
| Minimum high pulse | the narrowest pulse from 50 % to 50 % that stores a level waiting on A, the wider of the two levels |
| Margin | each figure then moves by 10 % of its magnitude toward the safe side, which is upward for setup, hold and pulse width alike |

The sign-off simulates each constraint at one grid point and requires the cell to work at the figure and to be disturbed 30 % short of it. A margin that scaled the figure would make a negative hold shorter. A step of 10 % of the magnitude lengthens every figure, whatever its sign, and with the search step of 1 % it keeps the figure between the edge and the point 30 % short of it, with room on both sides. The hold of a data edge is the negative of its setup apart from the two margins, because both ask on which side of one instant the edge crosses. On the transistor-level stand-in of tests/cases the capture instant is positive at every grid point and corner, so every hold is negative. A copy of the stand-in with 10 fF added on its inverted enable, searched at 0.3 ns on ISO_N and 0.02 ns on A, stored a falling A that crossed up to 1.5 ps after ISO_N fell at typ and 11 ps after at fast, and needed it 26 ps before at slow. Its falling setup at typ is then -1.38 ps and its falling hold 1.77 ps. Close to zero the interval between the edge and the point 30 % short of it shrinks below a picosecond, about as much as a coarser time step moves the edge, so a latch should keep its capture instants well clear of zero.

The searches fail when the latch never stores, when it does not close or stores without a pulse, when X ends more than 10 % from both rails, and when a bracket has not closed after 24 steps. Characterising the stand-in tests/cases/characterise_latch.sp with the grids above took 58.6, 58.2 and 57.2 s of one core at typ, slow and fast.

`kite_shift.liberty` writes a `latch (IQ, IQN)` group with the enable and the data_in of the descriptor, the rising_edge arc, setup_falling and hold_falling timing groups on A related to ISO_N, and a min_pulse_width timing group on ISO_N whose rise_constraint is the minimum high pulse. The pulse width is a table rather than the single min_pulse_width_high attribute, because on the stand-in at typ it grows from 0.13 ns at the sharpest ISO_N to 0.46 ns at the slowest, more than the 30 % that the sign-off allows around one figure. The writer refuses a setup and hold of one edge that add up to less than zero.

The Verilog model of a latch keeps X in a register. ISO_N high makes it follow A, with an x for an A at x or z, and ISO_N low keeps its level whatever A does. An unknown ISO_N keeps the level only where A agrees with it. With `USE_POWER_PINS`, A and ISO_N count only while VDD is up, so the stored level is lost with VDD and stays unknown until ISO_N opens the latch again. The specify block holds `$setup` and `$hold` for each edge of A against the falling ISO_N and `$width` for the high pulse of ISO_N, as min:typ:max triples from the fast, typ and slow libraries at one entry of each table, the second transition of ISO_N and the first of A. A negative hold is written as it is. Icarus Verilog accepts it and, with -gspecify, warns that it does not run timing checks, so the checks serve other simulators.

The datasheet of a latch adds a table of its operation, the definition of its constraints and, at every corner, the setup, hold and pulse width at the entry of the Verilog checks.

## Comparison with the kit

`make compare` sets each kite cell beside the kit cell that does the same job and simulates both at the Liberty corners, and the up-shifters also at the fight corners. The kit's sg13g2_LevelUp is extracted from its IO layout through signoff/kit_cells.toml, and sg13g2_and2_1 from its standard-cell layout. sg13g2_LevelDown also holds its pad's secondary protection, so only its two inverters are read from the kit's netlist, without parasitics. doc/kit_comparison.md holds the tables of area, delay, energy, leakage and minimum VDD, and names the run that made them.

## Frame

template/kite_shift.toml states the frame in numbers, and `kite_shift.template` reads and checks it. Every generator reads the frame from there.

| Item | Drawn as |
|---|---|
| Width | one sg13g2_IOPadIn |
| Height | three core rows |
| Site | kite_site, CLASS CORE |
| IOVDD rail | Metal1, at the pad-side edge, with a Metal3 strap over it |
| VSS rail | Metal1, between the two tiers |
| VDD rail | Metal1, at the core-side edge |
| Signal pins | Metal2, wider than one track pitch plus the minimum width |

The pad-side tier, below the VSS rail, holds thick-oxide devices in the IOVDD NWell. The core-side tier holds thin-oxide devices in the VDD NWell, and a ThickGateOx window in that tier takes the receiving stage of a down-shifter. Each PMOS sits in the NWell of its own source supply.

## Routed block

The strip block in blocks/strip holds every row cell of the library in one row of kite_site, and OpenROAD routes the nets between the cells and to the block's pins. OpenROAD-flow-scripts builds it on the ihp-sg13g2 platform, with the committed LEF and Liberty of lef/ and lib/ and the GDS that `make` leaves in build/gds. Today the block holds lsup_x1 and fill_pitch, and its signal nets form one legal chain.

| Port | Direction | Domain | Reaches |
|---|---|---|---|
| a_core | input | VDD | A of lsup_x1 |
| x_pad | output | IOVDD | X of lsup_x1 |
| VDD, VSS, IOVDD | inout | | the rails of every cell |

A cell joins the strip with one instance and its nets in blocks/strip/strip.v, and nothing else changes. The die follows the instances, the ports take their place and domain from their names, and the flow reads every LEF and Liberty file in lef/ and lib/. A port is named `*_core` when its outside end lies in the VDD domain and `*_pad` when it lies in the IOVDD domain. Each instance carries `(* keep *)`, because Yosys drops an instance that drives nothing, such as fill_pitch.

| File | Content |
|---|---|
| strip.v | the instances and their nets |
| strip.sdc | a virtual clock and port delays |
| config.mk | the flow's settings and the kite views |
| die.tcl | sizes the core to one row as long as the instances end to end, inside a margin of at least 5 um rounded up to whole sites |
| row.tcl | places the instances end to end in order of their names, pad side down, and fixes them |
| pins.tcl | puts ports named `*_core` on the top edge, at the core side, and ports named `*_pad` on the bottom edge |
| pdn.tcl | the block's power grid |
| ports.toml | the domain of each port, by name |

`make ring` runs the flow in a clean build/block with NUM_CORES from nproc, and `make ring RING_CORES=2` runs it on fewer. Every file of the flow lands under build/block, the home and runtime folders of KLayout, Yosys and Qt included. The run of `make ring RING_CORES=2` on this machine took 50 s of wall time. The flow's own `make lvs` is not used, and `signoff` judges DRC and LVS of the routed GDS.

### Power grid

The platform's PDN script draws Metal1 followpins and picks VDD or VSS by the orientation of the row, which would put VSS on the IOVDD rail of a kite_site row, and it has no IOVDD. pdn.tcl replaces it. It makes one global connection for each of VDD, VSS and IOVDD, draws no followpins, and reads the rails of the kite cells from their LEF. Over each rail it lays a strap of the rail's own layer, width and height, across the whole die, so that VDD and VSS have a Metal1 strap and IOVDD one on Metal1 and one on its Metal3 strap. Each strap is the block pin of its net. pdngen removes a strap that no via joins to the grid, so pdn.tcl writes the straps to the database directly. It stops when two kite cells draw a rail at different heights.

### Supply-domain check

A 3.3 V net of the strip may only reach pins of the IOVDD domain, and `signoff` does not judge voltages across devices. `make domains` runs the project's check on the flow's final netlist.

```
python3.11 -m kite_shift.domains build/block/results/ihp-sg13g2/strip/base/6_final.v --lib lib/*.lib --ports blocks/strip/ports.toml
```

`kite_shift.domains` reads the related_power_pin of every signal pin from all the Liberty files and takes the voltage_name of that pg_pin as the pin's domain. A block port takes its domain from the row of ports.toml whose pattern matches its name, and an input port counts as the driver of its net. The check fails on any net whose ends lie in more than one domain. It names the driver and each end outside the driver's domain, or lists the ends by domain when the drivers disagree. Nets that reach only supply pins are left to the rails.

| Last line | Meaning |
|---|---|
| `domains: PASS, N nets with M ends, each net in one domain` | every net lies in one domain |
| `domains: FAIL, K of N nets join two domains` | one line per such net precedes it |
| `domains: FAIL, the check could not run` | the reason precedes it |

The check cannot run, and fails, on a missing or garbled netlist, Liberty file or port table, a cell or pin that no Liberty describes, a pin without related_power_pin, two Liberty files that describe a cell's pins differently, a constant on a pin, a signal pin on a supply net, a port that matches no row or rows of two domains, and a netlist without an instance.

### Sign-off

`[routed]` in signoff/kite_shift.toml names the final database and GDS of the block, and `signoff run signoff/kite_shift.toml --only routed` judges them. The block must use every row cell as it is now drawn, and its GDS must pass the kit's DRC and LVS against the cells' schematics.

## Repository

```
cells/       hand-written CDL schematics
blocks/      the routed strip block and its flow scripts
kite_shift/  template reader, level-1 fit, hand analysis, sizing and layout generators
benches/     ngspice decks of the specification rows
handcalc/    committed level-1 table, from make views
lib/         committed Liberty, from make views
verilog/     committed Verilog models, from make views
sizing/      committed device sizes, from make views
template/    the frame
layout/      committed Magic Tcl scripts, from make views
lef/         committed LEF, from make views
signoff/     sign-off configuration, the locked limits and the pending list
spec/        the locked mismatch specification
doc/         design review, hand analysis and datasheets
tests/       unit tests, with their inputs in tests/cases
```
