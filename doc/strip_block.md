# Strip block

The strip block in blocks/strip holds every row cell of the library in one row of kite_site, and OpenROAD routes the nets between the cells and to the block's pins. OpenROAD-flow-scripts builds it on the ihp-sg13g2 platform, with the committed library LEF lef/kite_shift.lef, the Liberty of lib/ and the GDS that `make` leaves in build/gds. The block holds one instance of each of the nine row cells, and every signal net stays in one supply domain.

## Ports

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

A port is named `*_core` when its outside end lies in the VDD domain and `*_pad` when it lies in the IOVDD domain.

## Flow

A cell joins the strip with one instance and its nets in blocks/strip/strip.v, and nothing else changes. The die follows the instances, the ports take their place and domain from their names, and the flow reads lef/kite_shift.lef and every Liberty file in lib/. Each instance carries `(* keep *)`, because Yosys drops an instance that drives nothing, such as fill_pitch.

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

`make ring` runs the flow in a clean build/block with NUM_CORES from nproc, and `make ring RING_CORES=2` runs it on fewer. Every file of the flow lands under build/block, the home and runtime folders of KLayout, Yosys and Qt included. The flow's own `make lvs` is not used, and `signoff` judges DRC and LVS of the routed GDS.

## Power grid

The platform's PDN script draws Metal1 followpins and picks VDD or VSS by the orientation of the row, which would put VSS on the IOVDD rail of a kite_site row, and it has no IOVDD. pdn.tcl replaces it. It makes one global connection for each of VDD, VSS and IOVDD, draws no followpins, and reads the rails of the kite cells from their LEF.

Over each rail pdn.tcl lays a strap of the rail's own layer, width and height across the whole die, so that VDD and VSS have a Metal1 strap and IOVDD one on Metal1 and one on its Metal3 strap. Each strap is the block pin of its net. pdngen removes a strap that no via joins to the grid, so pdn.tcl writes the straps to the database directly. It stops when two kite cells draw a rail at different heights.

## Supply-domain check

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

## Sign-off

`[routed]` in signoff/kite_shift.toml names the final database and GDS of the block, and `signoff run signoff/kite_shift.toml --only routed` judges them. The block must use every row cell as it is now drawn, and its GDS must pass the kit's DRC and LVS against the cells' schematics.
