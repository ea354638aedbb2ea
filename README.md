# kite-shift

kite-shift is a library of level shifters between 1.2 V and 3.3 V and of isolation cells for IHP SG13G2. Each cell is one pad pitch wide and sits in a strip between the sg13g2_io ring and the core.

## Design

### Frame

Every cell is as wide as one signal pad of the kit's IO library and three core rows high. Each cell carries the VDD, IOVDD and VSS rails across its whole width, so that the cells abut along the strip as the IO cells abut along the ring. The core side runs at VDD, 1.2 V, the pad side at IOVDD, 3.3 V, and both share VSS.

| Item | Drawn as |
|---|---|
| Width | one sg13g2_IOPadIn, 80 um |
| Height | three core rows, 11.34 um |
| Site | kite_site, CLASS CORE |
| IOVDD rail | Metal1, at the pad-side edge, with a Metal3 strap over it |
| VSS rail | Metal1, between the two tiers |
| VDD rail | Metal1, at the core-side edge |
| Signal pins | Metal2, wider than one track pitch plus the minimum width |

The cell is split into two tiers by the VSS rail. The pad-side tier holds thick-oxide devices in the IOVDD NWell. The core-side tier holds thin-oxide devices in the VDD NWell, and a ThickGateOx window in that tier takes the receiving stage of a down-shifter. Each PMOS sits in the NWell of its own source supply.

### Cells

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

Every cell has the supply pins VDD, IOVDD and VSS, even where a supply serves no device. The datasheet of each cell gives its pins, timing, energy, leakage and the figures that the sign-off measured. Cell design describes the circuit, sizing and layout of each cell.

## Views

| View | File | Use |
|---|---|---|
| LEF | lef/kite_shift.lef | placement and routing, after the kit's technology LEF |
| Liberty | lib/kite_shift_typ_1p20V_3p30V_25C.lib, lib/kite_shift_slow_1p08V_3p00V_125C.lib, lib/kite_shift_fast_1p32V_3p60V_m40C.lib | timing and power at each corner |
| Verilog | verilog/CELL.v | simulation, with the supply ports under `USE_POWER_PINS` |
| GDS | build/gds/CELL.gds, from `make` | the layout, which is not committed |
| Datasheet | doc/datasheets/CELL.md | pins, figures at each corner and the measured specification rows |

## Using the library

### Place and route

OpenROAD reads the kit's technology LEF and then lef/kite_shift.lef.

```
read_lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/kite_shift.lef
```

That file holds kite_site and every cell, with the site before the first macro, so that each cell finds its site. The cell LEFs and kite_site.lef beside it hold the same views one at a time for the sign-off. A flow that reads them in name order meets every cell whose name sorts before kite_site ahead of the site itself, and OpenROAD then warns ODB-0186 for each such cell and leaves it without a site. A flow therefore reads lef/kite_shift.lef alone.

The cells are placed in a row of kite_site. A synthesised netlist has no supply pins on the kite cells, so the flow joins them to the supplies by name.

```
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net IOVDD -pin_pattern {^IOVDD$} -power
global_connect
```

The PDN script of the ihp-sg13g2 platform in OpenROAD-flow-scripts does not suit a kite_site row. The Strip block describes a routed block with a power grid of its own and the check that keeps every net in one supply domain. Each signal net should reach pins of one supply domain only, because the sign-off does not judge the voltage across a device.

### Static timing

OpenSTA reads the Liberty of one corner.

```
read_liberty lib/kite_shift_typ_1p20V_3p30V_25C.lib
```

Each library has a voltage_map for VDD, IOVDD and VSS, pg_pin groups on every cell and a related power and ground pin on every signal pin, so that report_power takes the output of an up-shifter at IOVDD. Every output carries a max_capacitance, the same at every corner, and X of lsup_x4 also a max_transition of its own. Characterisation and views defines both in its section Load limits.

OpenSTA reads iso_latch_x1 as a positive level-sensitive latch enabled by ISO_N. Give the clock on ISO_N the transition of the net that drives it.

```
create_clock -name isolate -period 20 [get_ports iso_n]
set_clock_transition 0.3 [get_clocks isolate]
```

With an ideal clock the transition at ISO_N is zero, which lies below the first index of the setup and hold tables, and OpenSTA extrapolates them instead of reading them.

### Synthesis

Yosys reads the Liberty as a library of black boxes, and the design instantiates the kite cells by name.

```
read_liberty -lib lib/kite_shift_typ_1p20V_3p30V_25C.lib
```

Every cell carries dont_use, so that synthesis does not map ordinary logic onto a shifter or an isolation cell even where the kite Liberty is given to abc. `read_liberty -lib` drops the pg_pin groups, so the synthesised netlist connects only the signal pins of a kite cell and the place-and-route flow connects its supplies.

### Simulation

The Verilog models run in Icarus Verilog.

```
iverilog -g2012 -gspecify -DUSE_POWER_PINS -o sim bench.v verilog/lsup_x1.v verilog/iso_latch_x1.v
vvp sim
```

With -gspecify the specify delays apply, and each is a min:typ:max triple from the fast, typ and slow libraries at one table entry. Icarus takes the typ value unless -Tmin or -Tmax selects another, and warns "Choosing typ expression" for each triple. Without -gspecify the models switch with no delay.

With `USE_POWER_PINS` the models have the ports VDD, IOVDD and VSS, which the bench drives from nets. Each input counts only while its own supply is up and each output is x while its own supply is down. lsup_en_x1 holds X low from a low EN while VDD is off, as the cell does. The model of iso_latch_x1 loses its stored level with VDD and stays unknown until ISO_N opens the latch again. Without `USE_POWER_PINS` the models are plain logic.

The model of iso_latch_x1 holds `$setup`, `$hold` and `$width` checks. Icarus parses them, warns "Timing checks are not supported" and runs none of them.

## Building and testing

On a fresh machine with the tools below, two commands build the library and pass the tests.

```
make
make test
```

`make` sizes the cells, draws each one with Magic, extracts it with `signoff extract` and characterises the extracted netlist with ngspice. It leaves GDS in build/gds, LEF in build/lef, Liberty in build/lib and Verilog in build/verilog. `make test` makes a Python environment in build/venv with the test dependencies of pyproject.toml, once, and then runs the unit tests, rebuilds every cell and the routed strip block from source, checks the block's supply domains and runs `signoff run signoff/kite_shift.toml`.

Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending.

| Target | Result |
|---|---|
| `make` | build/gds, the cell LEFs, the site LEF and the library LEF in build/lef, build/lib and build/verilog |
| `make test` | unit tests and the whole sign-off run |
| `make extract` | build/extracted/CELL.spice, the netlist that characterisation simulates |
| `make views` | copies the built views into the committed folders |
| `make datasheets` | doc/datasheets/CELL.md, from build/lib and the last sign-off run |
| `make report` | the Hand analysis, from simulations of the extracted cells |
| `make compare` | the Comparison with the kit's cells |
| `make study` | the Up-shifter study, which measures options of the up-shifter core and takes about 10 core-minutes |
| `make crosscheck` | compares Liberty energies and transitions with a second simulation |
| `make ring` | the routed strip block in build/block |
| `make domains` | the supply-domain check of the strip block |
| `make clean` | removes build/ |

The unit tests, the characterisation, the crosscheck, `make report`, `make compare` and `make study` run as many processes side by side as the cores that `nproc` counts, which a taskset or a container can hold below the machine's, and `JOBS=3` on the make command line holds them to three.

After a change to a cell, `make views` copies the Tcl scripts, the cell, site and library LEF, the Liberty, Verilog, level-1 table, sizes and well include from build into layout/, lef/, lib/, verilog/, handcalc/, sizing/ and benches/, and the result is committed. CI never runs it, and the sign-off compares the committed views with the ones just built.

The hand-written documents quote a few figures of the committed Liberty, and a unit test holds each of them. After a new characterisation, `python3.11 -m kite_shift.quotes` names every sentence whose figures the new Liberty changes and prints it as the Liberty now reads.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, which judges DRC, abutment, LVS, extraction, LEF, originality, routing, logic, Liberty, arcs and the specification rows |
| Magic 8.3 | draws each cell from its Tcl script and writes GDS and LEF |
| ngspice 45 | simulates the extracted netlists |
| OpenROAD-flow-scripts | places and routes the strip block, with OpenROAD, Yosys and KLayout |
| OpenROAD 26Q2 | reads the library LEF in a unit test of the site order |
| OpenSTA 3.1 | reads the slow library in a unit test of the load limits |
| Icarus Verilog 13.0 | runs the power-aware Verilog models in the unit tests |
| Python 3.11 | the generators in `kite_shift`, with pytest and pytest-xdist for the unit tests, installed by `make test` |
| IHP SG13G2 | the process kit under `$PDK_ROOT` |

## Documents

| Document | Content |
|---|---|
| Cell design | the circuit, sizing, layout and benches of each cell |
| Characterisation and views | how the LEF, Liberty, Verilog and datasheets are made, the latch constraints and the crosscheck |
| Strip block | the routed block, its power grid and its supply-domain check |
| Hand analysis | the level-1 figures beside the simulated ones, generated by `make report` |
| Comparison with the kit's cells | each kite cell beside the kit cell that does the same job, generated by `make compare` |
| Up-shifter study | options of the up-shifter core on the extracted lsup_x1 beside the kit's LevelUp, generated by `make study` |
| Design review | the failing cases found in the plan and the specification, and what covers each |
| Datasheets | one a cell, generated by `make datasheets` |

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
template/          the frame in numbers, which kite_shift.template reads and checks
layout/            committed Magic Tcl scripts, from make views
lef/               committed cell, site and library LEF, from make views
signoff/           sign-off configuration, the locked limits and the pending list
spec/              the locked mismatch specification
doc/               cell design, characterisation, strip block, design review, hand analysis, kit comparison and datasheets
tests/             unit tests, with their inputs in tests/cases
```
