# Characterisation and views

This document describes how the LEF, Liberty, Verilog and datasheets of kite-shift are made from the drawn and extracted cells, how the latch constraints are found and how the crosscheck tests the Liberty against a second simulation.

## LEF

Magic writes the whole net of each pin into its LEF, gate poly included. `kite_shift.abstract` cuts each pin down to the shapes under its labelled ports, the Metal2 pin of a signal and the Metal1 rail of a supply with the Metal3 strap of IOVDD, and writes the rest of the cell's metal as OBS. It refuses a pin whose shapes do not cover its port.

`kite_shift.library_lef` gathers build/lef/kite_site.lef and the cell LEFs into build/lef/kite_shift.lef, the site first and the cells after it in the order of the Makefile's CELLS, which the Makefile takes from the registry in `kite_shift.cells`. Each macro is copied as `kite_shift.abstract` wrote it. The generator refuses a missing or garbled cell LEF, a macro that does not sit on kite_site alone, a LEF statement outside the macro other than VERSION, DIVIDERCHAR and BUSBITCHARS, and two macros of one name.

## Characterisation

`kite_shift.characterise` simulates build/extracted/CELL.spice, the netlist that `signoff extract` writes, with the kit's corner libraries. Each ngspice process runs one thread and one cell, arc and corner, and sweeps the whole grid of input transition and load inside one deck. The input is a straight ramp. Delays run from 50 % of the input swing to 50 % of the output swing, each referred to its own rail, and transitions from 10 % to 90 %, as in the kit's IO library.

| Figure | Definition |
|---|---|
| Delay and transition | tables over input transitions of 0.02 to 2 ns and loads of 2 fF to 0.2 pF, or the loads that the cell's descriptor gives |
| Input capacitance | charge drawn from the input over one edge, divided by the swing |
| Leakage | DC operating point of each input state, per supply pin, with the gate current through a high input counted on that input's supply |
| Energy | charge from each supply over the edge times its voltage, less its leakage over the window, less the load's C V² on the supply that charges it |

An arc of a cell with more than one input is characterised with the other inputs at the level that lets the arc's input through, A to X of lsup_en_x1 with EN high and EN to X with A high. The datasheets state that level beside the condition.

Each deck probes every load at the slowest input transition and takes the time that the output needs to settle within 1 % at that load, with half as much again, as the window of that load's points. Each half of the probe lasts 40 ns, 7 ns for each pF of the load or four times the output's transition limit, whichever is longest, and a probe too short for the output to settle fails its measure.

The grid then runs load by load, from the sharpest input transition to the slowest. The first point of a load steps at 5 ps up to 0.2 pF, and at a step that grows in proportion to a larger load, since the output edges do. Each later point of the load steps at a thirtieth of the faster of two edges, the fastest output edge seen so far at that load and its own input ramp, and never finer than the first point. A slower input edge seldom gives a much faster output edge. The largest such speed-up in the library, on EN to X of lsup_en_x1 at slow, is 24 %, so the later edges span about 23 steps or more. The tables refuse a point whose edge spans fewer than 12 of its steps. A characterisation of the nine cells at the three Liberty corners with these rules gave every delay, transition and capacitance within 0.2 % of one with every point at the first point's step, and every setup, hold and pulse width within 1 %, one step of its search. The probe allows three times the settling or more. The library grid settles within about 11 ns, lsup_x4 on 30 pF within about 45 ns at slow, and an edge near an output's transition limit settles within about two such edges, on a grid that ends within about 1.5 times the limit.

| Step of a point | Rule |
|---|---|
| First point of a load | 5 ps, times the load over 0.2 pF beyond 0.2 pF |
| Later points | the first point's step, or a thirtieth of the faster of the fastest output edge at the load and the input ramp, whichever is larger |
| Latch constraint searches | 10 ps |

### Load limits

Each output's max_capacitance is the largest load at which its rise and fall transitions stay within its limit at the slow corner, at every input transition of the grid, interpolated between the two loads around the crossing. The limit is the library's default_max_transition, the largest input transition of the grid, unless the output's descriptor in `kite_shift.cells` gives its own max_transition_ns, which its pin then also states as max_transition. The libraries of all corners carry the slow figure.

X of lsup_x4 drives the padres pin of an analog pad rather than a cell input. Its descriptor therefore gives it a limit of 20 ns, the time within which its fight-delay row asks it to follow A, and a load grid from 0.01 to 30 pF, so that its max_capacitance lies above the pad's 15 pF.

## Liberty

`kite_shift.liberty` writes one library per Liberty corner of the specification to build/lib. Each has a voltage_map for VDD, IOVDD and VSS, pg_pin groups, a related power and ground pin on every signal pin, and the level-shifter and isolation attributes. An enable pin carries level_shifter_enable_pin and the input_voltage_range of its own domain, which for EN is IOVDD's rather than the cell's VDD range. Every cell carries dont_use.

`kite_shift.liberty_reader` parses a written library back into its cells, pins and tables. The views, the crosscheck, the supply-domain check and the check of quoted figures read the libraries through it.

## Verilog models and datasheets

`kite_shift.views` writes the Verilog models to build/verilog. Their specify delays are min:typ:max triples read from the fast, typ and slow libraries at one table entry, the second input transition and the third load. The supply ports appear under `USE_POWER_PINS`. With them, each input counts only while its own supply is up and each output drives only while its own is.

The datasheets show the same table entry at every corner and the specification rows measured by the last sign-off run.

## Latches

A latch cell names its data and enable pins in the `latch` field of its descriptor in `kite_shift.cells`, and its output has the function IQ. The other cells leave the field empty. iso_latch_x1 is the only such cell.

| Arc or figure | Condition |
|---|---|
| A to X, combinational | ISO_N high, so that the latch is transparent |
| ISO_N to X, rising_edge | A moved to the other level while ISO_N was low, so that X starts at the other rail |
| Leakage | two open states and four closed ones, each closed level of A with either stored level, which the condition names by X |
| Setup and hold of A against the falling ISO_N | rise and fall constraint tables over the transition of ISO_N (index_1) and of A (index_2), 0.02, 0.3 and 2 ns each |
| Minimum high pulse of ISO_N | a table over the transition of ISO_N |

### Leakage of a latch

An operating point cannot choose between the two stored levels. The leakage deck therefore gives each state a copy of the cell on supplies of its own, and one DC sweep leads each copy there from its open state. ISO_N falls with A at the stored level, and A then moves to the level of the state. The deck fails if X does not end within 1 % of the stored rail.

### Setup and hold

Setup and hold come from two searches for each data edge and grid point. A moves at an offset before ISO_N falls, both taken at 50 %, and back to its old level long after. Bisection narrows the offset to a bracket no wider than 1 % of its smaller end, or 0.1 ps near zero. X carries 2 fF, the smallest load of the delay tables, during the searches. A search judges levels rather than edges and steps at 10 ps.

| Constraint | Definition |
|---|---|
| Setup | the shortest offset found at which X ends within 10 % of the new rail, the upper end of the setup search's bracket |
| Hold | the negated longest offset found at which X stays within half its swing of the old level throughout, the lower end of the hold search's bracket |
| Minimum high pulse | the narrowest pulse from 50 % to 50 % that stores a level waiting on A, the wider of the two levels |
| Margin | each figure then moves by 10 % of its magnitude toward the safe side, which is upward for setup, hold and pulse width alike |

The two searches differ because a data edge that crosses a little after the capture instant is kept out, yet X may swing most of the way towards it and back while the loop closes. The sign-off counts such a swing past half the rail as a disturbed output, so the hold search judges the whole waveform of X and the setup search only its final level. The Design review, below its table, tells how a hold taken from the setup search failed the sign-off's arcs check.

The sign-off simulates each constraint at one grid point. The cell must work at the figure and be disturbed when the figure is cut by 30 %. A margin that scaled the figure would make a negative hold shorter. A step of 10 % of the magnitude lengthens every figure, whatever its sign, and with the search step of 1 % it keeps the figure between the edge and the point that the sign-off disturbs, with room on both sides. Close to zero that interval shrinks below a picosecond, about as much as a coarser time step moves the edge, so a latch should keep its capture instants well clear of zero. The capture instants of iso_latch_x1 are positive at every grid point and corner, so its holds are negative.

The searches fail when the latch never stores, when it does not close or stores without a pulse, when X ends more than 10 % from both rails, and when a bracket has not closed after 24 steps.

### Latch views

`kite_shift.liberty` writes a `latch (IQ, IQN)` group with the enable and the data_in of the descriptor, the rising_edge arc, setup_falling and hold_falling timing groups on A related to ISO_N, and a min_pulse_width timing group on ISO_N whose rise_constraint is the minimum high pulse. The writer refuses a setup and hold of one edge that add up to less than zero.

The pulse width is a table rather than the single min_pulse_width_high attribute, because it moves with the transition of ISO_N by more than the sign-off's margin around one figure. In the typ library it grows from 0.195 ns at the sharpest ISO_N to 0.477 ns at the slowest.

The Verilog model of a latch keeps X in a register. ISO_N high makes it follow A, with an x for an A at x or z, and ISO_N low keeps its level whatever A does. An unknown ISO_N keeps the level only where A agrees with it. With `USE_POWER_PINS`, A and ISO_N count only while VDD is up, so the stored level is lost with VDD and stays unknown until ISO_N opens the latch again.

The specify block holds `$setup` and `$hold` for each edge of A against the falling ISO_N and `$width` for the high pulse of ISO_N. Each is a min:typ:max triple from the fast, typ and slow libraries at one entry of its table, the second transition of ISO_N and the first of A. A negative hold is written as it is. Icarus Verilog accepts it and runs none of the checks, so they serve other simulators.

The datasheet of a latch adds a table of its operation, the definition of its constraints and, at every corner, the setup, hold and pulse width at the entry of the Verilog checks.

## Crosscheck

`kite_shift.crosscheck` repeats two kinds of figure that the sign-off does not bound tightly.

| Figure | Simulation | Compared with | Tolerance |
|---|---|---|---|
| Energy per cycle from each supply | the input of each arc of each shifter and isolation cell toggled for five periods of 40 ns, with the other inputs at their enabling level, and averaged over the last four. Where half of that would not hold the slower delay and four times the slower output transition, the period is twice their sum. | the arc's rise and fall energies, plus the leakage of the states it passes through and the load's C V² | 10 % |
| Output transitions at max_capacitance | the output at its max_capacitance, at the input transition where the slow table comes closest to the limit | the tables interpolated in load | 5 % |
| Delays and transitions of a cell with loads of its own | an input transition of 0.3 ns at each midpoint between its loads | the tables interpolated linearly in load, as OpenSTA reads them | 5 % |

A cell with loads of its own is toggled at its largest load. Each toggled deck steps at a thirtieth of the faster output edge that the tables give there, and never finer than the characteriser's step for the load. No input charge is measured there, so the input ramp does not bound the step. The step also spaces the points between which a transition is interpolated, and at 50 ps the 0.1 ns falls of lsdn_x4 read 12 to 19 % slow. The crosscheck runs each cell at each corner as a job of its own, up to the cores or JOBS.

Of a latch the crosscheck toggles only the transparent arc, A to X of iso_latch_x1 with ISO_N high, because the enable moves the output once and then no more.
