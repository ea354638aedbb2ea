# kite-shift

kite-shift is a library of level shifters between 1.2 V and 3.3 V and of isolation cells for IHP SG13G2. Every cell is one signal pad of the kit's IO library wide and sits in a strip between the sg13g2_io ring and the core. Each cell carries the VDD, IOVDD and VSS rails across its whole width, so that the cells abut along the strip.

## Building and testing

On a fresh machine with the tools below, two commands build the library and pass the tests.

```
make
make test
```

`make` writes one Magic Tcl script per cell into build/layout, runs Magic in batch on it and leaves GDS in build/gds and LEF in build/lef. `make test` makes a Python environment in build/venv with the test dependencies of pyproject.toml, once, and then runs the unit tests, rebuilds every cell from source and runs `signoff run signoff/kite_shift.toml`. Only the last line `SIGNOFF PASS` of that command means signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending.

| Target | Result |
|---|---|
| `make` | build/gds, build/lef and the site LEF |
| `make test` | unit tests and the whole sign-off run |
| `make extract` | build/extracted/CELL.spice, the netlist that characterisation simulates |
| `make views` | copies the built Tcl scripts and LEF into layout/ and lef/ |
| `make clean` | removes build/ |

Magic writes the whole net of each pin into its LEF, gate poly included. `kite_shift.abstract` then cuts each pin down to the shapes under its labelled ports, the Metal2 pin of a signal and the Metal1 rail of a supply with the Metal3 strap of IOVDD, and writes the rest of the cell's metal as OBS. It refuses a pin whose shapes do not cover its port.

After a change to a cell, `make views` refreshes layout/ and lef/, and the result is committed. CI never runs it, and the sign-off compares the committed views with the ones just built.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, routing, logic, Liberty, arcs and spec rows |
| Magic 8.3 | draws each cell from its Tcl script and writes GDS and LEF |
| ngspice 45 | simulates the extracted netlists |
| Python 3.11 | the generators in `kite_shift`, with pytest for the unit tests, installed by `make test` |
| IHP SG13G2 | the process kit under `$PDK_ROOT` |

## Cells

| Cell | Function | Input domain | Output domain |
|---|---|---|---|
| lsup_x1 | X = A | A at VDD | IOVDD |
| fill_pitch | rails, wells and ties only | | |

The other cells of the library are listed in signoff/pending until they are drawn.

### lsup_x1

An inverter at VDD gives A_N. Two sg13_hv_nmos pull-downs, driven by A and A_N, fight a cross-coupled pair of sg13_hv_pmos at IOVDD, and an inverter at IOVDD buffers the latch node N1 to X. The sizes in cells/lsup_x1.cdl are a first hand estimate, with a pull-down to pull-up W/L ratio of 16. The kit's sg13g2_LevelUp has a ratio of 6.3. The larger ratio aims at the specification's minimum VDD at the fight corners, where the pull-down gates see 0.85 V and the pull-ups the whole 3.6 V of IOVDD. The full hand analysis replaces this estimate.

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
kite_shift/  template reader and layout generators
template/    the frame
layout/      committed Magic Tcl scripts, from make views
lef/         committed LEF, from make views
signoff/     sign-off configuration, the locked limits and the pending list
spec/        the locked mismatch specification
doc/         design review
tests/       unit tests, with their inputs in tests/cases
```
