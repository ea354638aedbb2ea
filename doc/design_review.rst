Design review
=============

The review of the plan and of the specification found the failing cases below. Each row gives the case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names that part and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The receiving sg13_hv_pmos of lsdn_x1 is supplied from VDD. In the IOVDD NWell its body sits at 3.0 V and its threshold rises to about 1.45 V. It then carries 16.7 nA in place of 32.6 uA at ss and 125 C, and X does not fall within 25 ns at typ, slow and fight_cold.
     - high
     - The template draws a ThickGateOx window inside the VDD NWell, kept TGO.e from the pad-side oxide and half of TGO.e from each side of the cell. Every PMOS sits in the NWell of its own source supply, and the schematic ties its body there so that LVS finds a wrong well.
     - The window is checked by the template tests. lsdn_x1 and lsdn_x4 use it, and their vtc rows, logic and LVS pass in the sign-off run.
   * - 2
     - The platform's PDN script draws Metal1 followpins by row orientation and puts VSS on the IOVDD rail of a kite_site row. With an even number of core rows, the next core row's VSS rail lands on the strip's VDD edge.
     - high
     - The frame is three core rows high, 11.34 um, so that the core row above starts with VDD. The routed blocks use their own PDN script with a global connection per supply and no followpins on kite_site rows.
     - The frame_height row of the sign-off run, and the template test that refuses an even row count. The routed check of the strip block comes with that block.
   * - 3
     - Every core-side pin of sg13g2_io belongs to vdd and drives thin gates. An up-shifter output wired there puts up to 3.6 V on a 1.2 V gate, and the sign-off does not judge voltages across devices.
     - high
     - 3.3 V nets of the strip reach only pins of the IOVDD domain. A project check compares the related power pin at both ends of every routed net.
     - The domain check and its case of a mismatched net come with the strip block. lsup_x4_fight_delay loads X with the 15 pF of padres, and the datasheet of lsup_x4 gives what the sign-off run measured.
   * - 4
     - The yield rows need a bench named yield, and a full minimum-VDD search in every sample costs about ten transients.
     - high
     - A yield bench whose minimum-VDD search is one staircase transient. VDD steps down while A toggles, and the lowest step at which X followed both edges is the sample's figure.
     - The yield rows and the planted shrunk-NMOS fault come with the mismatch proof.
   * - 5
     - A flow that writes the committed layout/ and lef/ during CI compares each view with itself, so a stale view passes.
     - medium
     - Generators write under build/ only. `make views` copies to the committed folders, and CI never runs it.
     - The rebuilt check of the sign-off run, which compares layout/*.tcl and lef/*.lef with build/.
   * - 6
     - Thirty passing samples bound the yield at 0.905 with 95 % confidence, and 0.9999 needs about 30,000 clean samples a cell and corner. A pass flag that reads 1 in every sample proves nothing.
     - medium
     - Each sample reports a continuous margin, its minimum VDD. CI bounds the mean plus 3 sigma at 0.95 V, and the full run reports the mean plus 3.72 sigma against 1.08 V with the 0/1 count and the confidence it reaches.
     - The vmin_margin and yield rows and the report of `make mismatch` come with the mismatch proof.
   * - 7
     - A DC sweep of an up-shifter at fight_cold flips through leakage at A = 0.652 V, while a 20 ns transient with A at 0.95 V leaves X alone.
     - medium
     - Up-shifter input thresholds are transient. VIH is the lowest high level of A that X follows within 20 ns.
     - The vtc bench measures the transient VIH of lsup_x1 and prints the DC one beside it, and doc/hand_analysis.md sets the two side by side at every corner. The vtc row of lsup_en_x1 comes with that cell.
   * - 8
     - Plain ngspice draws new mismatch values at every reset and alterparam, so a search inside one process mixes different circuits.
     - medium
     - Each sample of the full run is its own ngspice process. A search within a sample keeps the seed or runs as one staircase transient.
     - A test that two runs with one seed give equal currents comes with the mismatch proof.
   * - 9
     - Magic extracts ntap1 and ptap1 as wires and no NWell junction, so an extracted fill_pitch draws no current and its leakage row passes for any layout.
     - medium
     - The fill bench adds the junction of each NWell band, sized from the drawn area and perimeter by a generated include. The datasheet says what the figure contains.
     - fill_pitch_leak, whose fill bench adds the junctions from benches/wells.inc, and a unit test that doubles the length of both bands and sees the simulated leakage double. The static bench of lsup_x1 adds the same junctions.
   * - 10
     - A POR trip of 0.60 V and an up-shifter minimum VDD of 0.85 V both meet their rows and leave VDD from 0.60 to 0.85 V with EN released and a latch that can't follow A.
     - medium
     - The up-shifter minimum VDD is at most 0.85 V, and the POR trip lies between 0.88 and 1.03 V.
     - por_clamp_trip and the vmin rows come with por_clamp and the fight bench.
   * - 11
     - iso_latch_x1 captures A when ISO_N falls. With A changing just before that edge, the latch may keep the old value or go metastable, and neither static timing nor the Verilog sees a constraint between A and ISO_N. The hold row starts from a level already latched and passes.
     - high
     - Setup and hold of A against falling ISO_N and the minimum high pulse of ISO_N are characterised at each Liberty corner and written as a latch group in the Liberty and as timing checks in the Verilog.
     - The characteriser searches setup and hold of each edge of A and the minimum high pulse of ISO_N on the extracted iso_latch_x1 at each Liberty corner, and the Verilog model carries them as $setup, $hold and $width checks. The arcs check of the sign-off simulates each at one grid point of each corner, at the figure and 30 % short of it. Unit tests run the searches on a stub latch whose setup and hold are known, and on stubs that never store and never settle.
   * - 12
     - If VIL of an up-shifter is the highest low level that a low X leaves alone, it equals VIH, and the two margins add up to VDD for any input stage. A skewed input inverter that lets X fall only below 0.25 V would still pass the nml row.
     - high
     - VIL is the highest level to which A can fall from VDD and make X fall within 20 ns, and at which a low X also stays low.
     - The vtc bench measures VIL of lsup_x1 this way, and a test runs the bench on a stub with a known hysteresis. The nml row of lsup_en_x1 comes with that cell.
   * - 16
     - The Liberty states max_capacitance 0.2 pF, the last load of the grid, and a default_max_transition of 2 ns, but lsup_x1 and lsup_en_x1 reach a 2 ns output transition at about 0.06 to 0.08 pF at the slow corner. OpenSTA reported a max-slew violation of 1.7 ns on a load that the library calls legal.
     - medium
     - Each output's max_capacitance is the largest load at which its rise and fall transitions, at every input transition of the grid, stay within its limit at the slow corner, interpolated between the two loads around the crossing. The limit is the output's own max_transition where the cell registry gives one, else the library's. The libraries of all corners state the slow figure. A transition past the limit at the smallest load, or missing slow-corner results, stop the Liberty writer. With the wider latch and output NMOS of release 2, lsup_x1 states 0.144 pF and lsup_en_x1 0.083 pF, lsup_x4 27.2 pF against its own limit of 20 ns, lsdn_x4 the 0.8 pF at the end of its own grid, and the other cells 0.2 pF.
     - Unit tests of the Liberty writer on a table that crosses the limit between two loads, on one just past it at the smallest load, on rise and fall worse in either order, on an output with its own limit and on missing slow results. A unit test reads the committed slow library into OpenSTA and finds no max-slew violation with every output at its max_capacitance, and violations on lsup_x1, lsup_en_x1 and lsup_x4 at 2 % more. `make crosscheck` simulates each output at its max_capacitance at every corner and compares the transitions with the tables within 5 %. The liberty and arcs checks of the sign-off run.
   * - 17
     - Reading lef/\*.lef of release 1 in name order loaded fill_pitch and iso_lo_x1 before kite_site.lef. OpenROAD then warned ODB-0186 and left both masters without a site, and so it does for every cell whose name sorts before kite_site.
     - medium
     - `kite_shift.library_lef` writes the library LEF lef/kite_shift.lef beside the cell LEFs, with kite_site first and every cell of the Makefile after it. It refuses a missing or garbled cell LEF, a macro without SITE kite_site and two macros of one name. The strip block reads that file alone.
     - A unit test reads lef/kite_shift.lef alone into OpenROAD after the kit's technology LEF and finds every cell on kite_site with no warning. A second one reads the cell LEFs in name order and sees ODB-0186 for the cells before kite_site.lef. The unit tests of the generator cover each refusal, and the strip block that the routed check judges is built from the same file.
   * - 19
     - The plan held that the output inverter of the up-shifters takes no part in the fight and can be made stronger alone. In review runs on the extracted lsup_x1 of release 1, with devices repeated in its netlist and the wiring not redrawn, a doubled output NMOS moved the fall at typ with 30 fF only from 1.39 to 1.19 ns. It raised the minimum VDD at fight_cold by 11 mV and the energy per cycle by 17 %, because its gate loads N1 and it conducts while N1 rises slowly.
     - medium
     - The latch and the output stage are sized together. In the same review runs, three times the latch with twice the output NMOS fell in 0.68 ns. The hand delay of both edges, from level-1 currents and the gate capacitance of the kit's model cards, picks the narrowest latch widened at the same pull-down to pull-up ratio, then the fewest output fingers, that cut release 1's fall to the share of sg13g2_LevelUp's. It chose three times the latch and three fingers of MNX. The pull-ups are folded into one diffusion each and sit above their pull-downs, so that N1 stays short.
     - The aim line of Comparison with the kit's cells, from `make compare` on the committed layouts, which sets the fall, the minimum VDD and the energy per cycle of lsup_x1 beside those of sg13g2_LevelUp. Unit tests of the choice take a bound just either side of one core's share and check that a narrower latch and fewer fingers come first. The fight rows of the sign-off run.

Rows 11 and 12 were found by reading the plan and the specification. Row 12 is measured by the vtc bench, and row 11 by the arcs check of the sign-off on iso_latch_x1. Its first characterisation took the hold from the same search as the setup, and the arcs check failed it where a data edge that the latch kept out still moved X past half its swing. The hold now comes from a search on the whole waveform of X. Row 17 was found by reading the views of release 1 into OpenROAD as a user of the library would.
