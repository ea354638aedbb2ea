# kite-shift

kite-shift is a library of level shifters between 1.2 V and 3.3 V and of isolation cells for IHP SG13G2. Every cell is one signal pad of the kit's IO library wide and sits in a strip between the sg13g2_io ring and the core. Each cell carries the VDD, IOVDD and VSS rails across its whole width, so that the cells abut along the strip.

## Building and testing

On a fresh machine with the tools below, two commands build the library and pass the tests.

```
make
make test
```

`make` fits the level-1 table, sizes the cells, writes one Magic Tcl script per cell into build/layout, runs Magic in batch on it and leaves GDS in build/gds and LEF in build/lef, where it also writes the library LEF build/lef/kite_shift.lef. It then extracts each cell with `signoff extract`, characterises the extracted netlists with ngspice and writes Liberty to build/lib and Verilog to build/verilog. `make test` makes a Python environment in build/venv with the test dependencies of pyproject.toml, once, and then runs the unit tests, rebuilds every cell and the routed strip block from source, checks the block's supply domains and runs `signoff run signoff/kite_shift.toml`. Only the last line `SIGNOFF PASS` of that command means signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending.

| Target | Result |
|---|---|
| `make` | build/gds, the cell LEFs, the site LEF and the library LEF kite_shift.lef in build/lef, build/lib and build/verilog |
| `make test` | unit tests and the whole sign-off run |
| `make extract` | build/extracted/CELL.spice, the netlist that characterisation simulates |
| `make report` | doc/hand_analysis.md, from simulations of the extracted cell |
| `make datasheets` | doc/datasheets/CELL.md, from build/lib and the last sign-off run |
| `make crosscheck` | compares Liberty energies and transitions with a second simulation |
| `make compare` | doc/kit_comparison.md, the kite cells beside the kit's |
| `make ring` | the routed strip block in build/block |
| `make domains` | the supply-domain check of the strip block |
| `make views` | copies the built Tcl scripts, the cell, site and library LEF, Liberty, Verilog, level-1 table, sizes and well include into layout/, lef/, lib/, verilog/, handcalc/, sizing/ and benches/ |
| `make clean` | removes build/ |

Magic writes the whole net of each pin into its LEF, gate poly included. `kite_shift.abstract` then cuts each pin down to the shapes under its labelled ports, the Metal2 pin of a signal and the Metal1 rail of a supply with the Metal3 strap of IOVDD, and writes the rest of the cell's metal as OBS. It refuses a pin whose shapes do not cover its port.

`kite_shift.library_lef` then gathers build/lef/kite_site.lef and the cell LEFs into build/lef/kite_shift.lef, the site first and the cells after it in the order of the Makefile's CELLS. Each macro is copied as `kite_shift.abstract` wrote it. The generator refuses a missing or garbled cell LEF, a macro that does not sit on kite_site alone, a LEF statement outside the macro other than VERSION, DIVIDERCHAR and BUSBITCHARS, and two macros of one name.

The characterisation and `make report` run as many ngspice processes side by side as the machine has cores. `JOBS=3` on the make command line holds them to three.

After a change to a cell, `make views` refreshes the committed views, and the result is committed. CI never runs it, and the sign-off compares the committed views with the ones just built.

## Using the library

A place-and-route flow reads the kit's technology LEF and then lef/kite_shift.lef alone. That file holds kite_site and every cell, with the site before the first macro, so that each cell finds its site. The cell LEFs and kite_site.lef beside it hold the same views one at a time, for the sign-off. A flow that reads them in name order meets fill_pitch.lef and iso_lo_x1.lef before kite_site.lef, and OpenROAD then warns ODB-0186 and leaves both cells without a site.

| View | File | Use |
|---|---|---|
| LEF | lef/kite_shift.lef | placement and routing, after the kit's technology LEF |
| Liberty | lib/kite_shift_typ_1p20V_3p30V_25C.lib, lib/kite_shift_slow_1p08V_3p00V_125C.lib, lib/kite_shift_fast_1p32V_3p60V_m40C.lib | timing and power at each corner |
| Verilog | verilog/CELL.v | simulation, with the supply ports under `USE_POWER_PINS` |
| GDS | build/gds/CELL.gds, from `make` | the layout, which is not committed |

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
| lsup_x4 | X = A, driving the 15 pF of an analog pad | A at VDD | IOVDD |
| lsup_en_x1 | X = A & EN | A at VDD, EN at IOVDD | IOVDD |
| lsdn_x1 | X = A | A at IOVDD | VDD |
| lsdn_x4 | X = A, four times the drive | A at IOVDD | VDD |
| iso_lo_x1 | X = A & ISO_N | VDD | VDD |
| iso_hi_x1 | X = A \| ISO | VDD | VDD |
| iso_latch_x1 | X follows A while ISO_N is high and holds while it is low | VDD | VDD |
| fill_pitch | rails, wells and ties only | | |

Every cell is 80 um wide and 11.34 um high and has the supply pins VDD, IOVDD and VSS, even where a supply serves no device. The other cells of the library are listed in signoff/pending until they are drawn. doc/cells.md describes the circuit, sizing and layout of each cell and the benches that measure it, and doc/datasheets holds one datasheet a cell.

## Characterisation and views

`kite_shift.characterise` simulates build/extracted/CELL.spice, the netlist that `signoff extract` writes, with the kit's corner libraries. Each ngspice process runs one thread and one cell, arc and corner, and sweeps the whole grid of input transition and load inside one deck. The input is a straight ramp. Delays run from 50 % of the input swing to 50 % of the output swing, each referred to its own rail, and transitions from 10 % to 90 %, as in the kit's IO library.

| Figure | Definition |
|---|---|
| Delay and transition | tables over input transitions of 0.02 to 2 ns and loads of 2 fF to 0.2 pF, or the loads that the cell's descriptor gives |
| Input capacitance | charge drawn from the input over one edge, divided by the swing |
| Leakage | DC operating point of each input state, per supply pin, with the gate current through a high input counted on that input's supply |
| Energy | charge from each supply over the edge times its voltage, less its leakage over the window, less the load's C V² on the supply that charges it |

Each output's max_capacitance is the largest load at which its rise and fall transitions stay within its limit at the slow corner, at every input transition of the grid, interpolated between the two loads around the crossing. The limit is the library's default_max_transition, the largest input transition of the grid, unless the output's descriptor in `kite_shift.cells` gives its own max_transition_ns, which its pin then also states as max_transition. The libraries of all corners carry the slow figure. X of lsup_x4 drives the padres pin of an analog pad rather than a cell input, so its descriptor gives it a limit of 20 ns, the time within which its fight-delay row asks it to follow A, and a load grid from 0.01 to 30 pF. Its max_capacitance then lies above the pad's 15 pF.

Each deck probes every load at the slowest input transition and takes the time that the output needs to settle within 1 % at that load, with half as much again, as the window of that load's points. The transient step is 5 ps up to 0.2 pF and grows in proportion to a larger load, since the output edges do.

An arc of a cell with more than one input is characterised with the other inputs at the level that lets the arc's input through, A to X of lsup_en_x1 with EN high and EN to X with A high, and the datasheets state that level beside the condition.

`kite_shift.liberty` writes one library per Liberty corner of the specification to build/lib, with a voltage_map for VDD, IOVDD and VSS, pg_pin groups, a related power and ground pin on every signal pin, and the level-shifter attributes. An enable pin carries level_shifter_enable_pin and the input_voltage_range of its own domain, which for EN is IOVDD's rather than the cell's VDD range. Every cell carries dont_use, so that synthesis never maps logic onto it. `kite_shift.views` writes Verilog models to build/verilog, whose specify delays are min:typ:max triples read from the fast, typ and slow libraries at one table entry, the second input transition and the third load. The supply ports appear under `USE_POWER_PINS`. With them, each input counts only while its own supply is up and each output drives only while its own is, so lsup_en_x1's model holds X low from a low EN while VDD is off, as the cell does. The datasheets in doc/datasheets show the same entry at every corner and the specification rows measured by the last sign-off run.

`kite_shift.crosscheck` repeats two kinds of figure that the sign-off does not bound tightly. It toggles the input of each arc of each shifter and isolation cell for several periods, with the other inputs at their enabling level, and compares the energy per cycle from each supply with the arc's rise and fall energies plus the leakage of the states it passes through and the load's C V², within 10 %. It also simulates the output transitions at max_capacitance, at the input transition where the slow table comes closest to the limit, and compares them with the tables interpolated in load, within 5 %. A cell with loads of its own is toggled at its largest load, and its delays and transitions are simulated at an input transition of 0.3 ns and at each midpoint between its loads, where the tables, interpolated linearly in load as OpenSTA reads them, must lie within 5 % of the simulation. Of a latch it toggles only the transparent arc, A to X of iso_latch_x1 with ISO_N high, because the enable moves the output once and then no more.

### Latches

A latch cell names its data and enable pins in the `latch` field of its descriptor in `kite_shift.cells`, and its output has the function IQ. The other cells leave the field empty. iso_latch_x1 is the only such cell.

| Arc or figure | Condition |
|---|---|
| A to X, combinational | ISO_N high, so that the latch is transparent |
| ISO_N to X, rising_edge | A moved to the other level while ISO_N was low, so that X starts at the other rail |
| Leakage | two open states and four closed ones, each closed level of A with either stored level, which the condition names by X |
| Setup and hold of A against the falling ISO_N | rise and fall constraint tables over the transition of ISO_N (index_1) and of A (index_2), 0.02, 0.3 and 2 ns each |
| Minimum high pulse of ISO_N | a table over the transition of ISO_N |

An operating point cannot choose between the two stored levels. The leakage deck therefore gives each state a copy of the cell on supplies of its own, and one DC sweep leads each copy there from its open state. ISO_N falls with A at the stored level, and A then moves to the level of the state. The deck fails if X does not end within 1 % of the stored rail.

Setup and hold come from two searches for each data edge and grid point. A moves at an offset before ISO_N falls, both taken at 50 %, and back to its old level long after. Bisection narrows the offset to a bracket no wider than 1 % of its smaller end, or 0.1 ps near zero. X carries 2 fF, the smallest load of the delay tables, during the searches.

| Constraint | Definition |
|---|---|
| Setup | the shortest offset found at which X ends within 10 % of the new rail, the upper end of the setup search's bracket |
| Hold | the negated longest offset found at which X stays within half its swing of the old level throughout, the lower end of the hold search's bracket |
| Minimum high pulse | the narrowest pulse from 50 % to 50 % that stores a level waiting on A, the wider of the two levels |
| Margin | each figure then moves by 10 % of its magnitude toward the safe side, which is upward for setup, hold and pulse width alike |

The two searches differ because a data edge that crosses a little after the capture instant is kept out, yet X may swing most of the way towards it and back while the loop closes. The sign-off counts such a swing past half the rail as a disturbed output, so the hold search judges the whole waveform of X and the setup search only its final level. With the hold taken from the setup search, iso_latch_x1 failed the sign-off's hold check of a falling A at 20 ps on ISO_N and 300 ps on A at typ, slow and fast, where X moved by 60 to 66 % of its swing at a hold 5 % longer than the table's.

The sign-off simulates each constraint at one grid point and requires the cell to work at the figure and to be disturbed 30 % short of it. A margin that scaled the figure would make a negative hold shorter. A step of 10 % of the magnitude lengthens every figure, whatever its sign, and with the search step of 1 % it keeps the figure between the edge and the point 30 % short of it, with room on both sides. Close to zero that interval shrinks below a picosecond, about as much as a coarser time step moves the edge, so a latch should keep its capture instants well clear of zero. The capture instants of iso_latch_x1 are positive at every grid point and corner, so its holds are negative.

The searches fail when the latch never stores, when it does not close or stores without a pulse, when X ends more than 10 % from both rails, and when a bracket has not closed after 24 steps. Characterising iso_latch_x1 with the grids above took 214, 193 and 196 s of one core at typ, slow and fast in the `make` of this release on an 8-core machine.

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

The strip block in blocks/strip holds every row cell of the library in one row of kite_site, and OpenROAD routes the nets between the cells and to the block's pins. OpenROAD-flow-scripts builds it on the ihp-sg13g2 platform, with the committed library LEF lef/kite_shift.lef, the Liberty of lib/ and the GDS that `make` leaves in build/gds. The block holds one instance of each of the nine row cells, and every signal net stays in one supply domain.

| Port | Direction | Domain | Reaches |
|---|---|---|---|
| a_core | input | VDD | A of lsup_x1 and lsup_x4 |
| x_pad | output | IOVDD | X of lsup_x1 and A of lsdn_x1 |
| back_core | output | VDD | X of lsdn_x1 |
| driven_pad | output | IOVDD | X of lsup_x4 and A of lsdn_x4 |
| received_core | output | VDD | X of lsdn_x4 |
| data_core | input | VDD | A of iso_lo_x1, iso_hi_x1 and iso_latch_x1 |
| iso_n_core | input | VDD | ISO_N of iso_lo_x1 and iso_latch_x1 |
| iso_core | input | VDD | ISO of iso_hi_x1 |
| held_core | output | VDD | X of iso_lo_x1 and A of lsup_en_x1 |
| raised_core | output | VDD | X of iso_hi_x1 |
| kept_core | output | VDD | X of iso_latch_x1 |
| enable_pad | input | IOVDD | EN of lsup_en_x1 |
| gated_pad | output | IOVDD | X of lsup_en_x1 |
| VDD, VSS, IOVDD | inout | | the rails of every cell |

A cell joins the strip with one instance and its nets in blocks/strip/strip.v, and nothing else changes. The die follows the instances, the ports take their place and domain from their names, and the flow reads lef/kite_shift.lef and every Liberty file in lib/. A port is named `*_core` when its outside end lies in the VDD domain and `*_pad` when it lies in the IOVDD domain. Each instance carries `(* keep *)`, because Yosys drops an instance that drives nothing, such as fill_pitch.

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
cells/             hand-written CDL schematics
blocks/            the routed strip block and its flow scripts
kite_shift/        template reader, level-1 fit, hand analysis, shared solvers, Canvas, characteriser and view writers
kite_shift/cells/  the cell registry, and one module a cell with its sizing and drawing
benches/           ngspice decks of the specification rows
handcalc/          committed level-1 table, from make views
lib/               committed Liberty, from make views
verilog/           committed Verilog models, from make views
sizing/            committed device sizes, from make views
template/          the frame
layout/            committed Magic Tcl scripts, from make views
lef/               committed cell, site and library LEF, from make views
signoff/           sign-off configuration, the locked limits and the pending list
spec/              the locked mismatch specification
doc/               cell design, design review, hand analysis, kit comparison and datasheets
tests/             unit tests, with their inputs in tests/cases
```
