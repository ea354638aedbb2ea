# kite-shift

kite-shift is a library of level shifters between 1.2 V and 3.3 V and of isolation cells for IHP SG13G2. Every cell is one signal pad of the kit's IO library wide and sits in a strip between the sg13g2_io ring and the core. Each cell carries the VDD, IOVDD and VSS rails across its whole width, so that the cells abut along the strip.

## Building and testing

On a fresh machine with the tools below, two commands build the library and pass the tests.

```
make
make test
```

`make` fits the level-1 table, sizes the cells, writes one Magic Tcl script per cell into build/layout, runs Magic in batch on it and leaves GDS in build/gds and LEF in build/lef. It then extracts each cell with `signoff extract`, characterises the extracted netlists with ngspice and writes Liberty to build/lib and Verilog to build/verilog. `make test` makes a Python environment in build/venv with the test dependencies of pyproject.toml, once, and then runs the unit tests, rebuilds every cell from source and runs `signoff run signoff/kite_shift.toml`. Only the last line `SIGNOFF PASS` of that command means signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending.

| Target | Result |
|---|---|
| `make` | build/gds, build/lef, the site LEF, build/lib and build/verilog |
| `make test` | unit tests and the whole sign-off run |
| `make extract` | build/extracted/CELL.spice, the netlist that characterisation simulates |
| `make report` | doc/hand_analysis.md, from simulations of the extracted cell |
| `make datasheets` | doc/datasheets/CELL.md, from build/lib and the last sign-off run |
| `make crosscheck` | compares Liberty energies and transitions with a second simulation |
| `make views` | copies the built Tcl scripts, LEF, Liberty, Verilog, level-1 table, sizes and well include into layout/, lef/, lib/, verilog/, handcalc/, sizing/ and benches/ |
| `make clean` | removes build/ |

Magic writes the whole net of each pin into its LEF, gate poly included. `kite_shift.abstract` then cuts each pin down to the shapes under its labelled ports, the Metal2 pin of a signal and the Metal1 rail of a supply with the Metal3 strap of IOVDD, and writes the rest of the cell's metal as OBS. It refuses a pin whose shapes do not cover its port.

After a change to a cell, `make views` refreshes the committed views, and the result is committed. CI never runs it, and the sign-off compares the committed views with the ones just built.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, routing, logic, Liberty, arcs and spec rows |
| Magic 8.3 | draws each cell from its Tcl script and writes GDS and LEF |
| ngspice 45 | simulates the extracted netlists |
| Icarus Verilog 13.0 | runs the power-aware Verilog models in the unit tests |
| Python 3.11 | the generators in `kite_shift`, with pytest for the unit tests, installed by `make test` |
| IHP SG13G2 | the process kit under `$PDK_ROOT` |

## Cells

| Cell | Function | Input domain | Output domain |
|---|---|---|---|
| lsup_x1 | X = A | A at VDD | IOVDD |
| lsup_en_x1 | X = A & EN | A at VDD, EN at IOVDD | IOVDD |
| fill_pitch | rails, wells and ties only | | |

The other cells of the library are listed in signoff/pending until they are drawn.

### lsup_x1

An inverter at VDD gives A_N. Two sg13_hv_nmos pull-downs, driven by A and A_N, fight a cross-coupled pair of sg13_hv_pmos at IOVDD, and an inverter at IOVDD buffers the latch node N1 to X. A diode-connected sg13_hv_pmos sits in series between each pull-up and its node. At the moment the latch flips, the diode passes only the current of a device just above its threshold, so the pull-down has to beat that current and not a PMOS at the full 3.6 V of gate drive. The kit's sg13g2_LevelUp is a plain latch.

`kite_shift.sizing` sizes the cell from the level-1 table and writes sizing/lsup_x1.toml, which the layout generator reads. The input inverter takes the KR that puts its switching threshold at VDD/2, and the pull-down is the narrowest whole number of fingers that flips the latch at the fight corners with margin. A test checks that cells/lsup_x1.cdl holds the same sizes. doc/hand_analysis.md sets the hand figures beside those simulated on the extracted cell at every corner, and says why the two differ.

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

An up-shifter's input thresholds are transient, because a DC sweep lets the latch flip through leakage. VIH is the lowest high level of A that X follows within 20 ns. VIL is the highest level to which A can fall from VDD with X falling within 20 ns and a low X staying low. The unit tests run each bench on a behavioural stub whose thresholds, delay and currents are known.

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

`kite_shift.crosscheck` repeats two kinds of figure that the sign-off does not bound tightly. It toggles the input of each arc of each shifter for several periods, with the other inputs at their enabling level, and compares the energy per cycle from each supply with the arc's rise and fall energies plus the leakage of the states it passes through and the load's C V², within 10 %. It also simulates the output transitions at max_capacitance and compares them with the tables, within 5 %.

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

## Repository

```
cells/       hand-written CDL schematics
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
