# Drawn zero-voltage core

## Floor plan

`layout/zvs_core.tcl` draws `zvs_core` in Magic from the kit's device generators, with its own few lines of routing; `make layout` runs it and writes build/layout/zvs_core.gds. The size variables at the top of the script repeat the sizes of cells/zvs_core.sp, and LVS compares the two. The cell is 111.8 by 104.2 um (11,646 um2), with the side p half on the left and side n mirrored into the right half.

![layout](../plots/zvs_core_layout.png)

From the bottom of the centre column up:

- The switch band: Ms, its half-size dummy, Mt with RX and Mr of each side, mirrored about the centre line, with VG, VGX, PHI1 and PHI2 on centre buses.
- The two hold capacitors Cm (MIM, 9 by 7.5 um), turned so that their bottom-plate contacts face the 1.75 kOhm lead resistors above them. The A track of each side leaves between Ms and Mr and rises straight into the near corner of its capacitor's top plate.
- The memory array: MM and the three MO units of both sides in two rows of half units, with row 1 the image of row 0 turned about the centre, so that every unit has its centroid at the centre of the array. One degeneration resistor (res_high_po_1p41) sits under each column, drain tracks are mirrored between the rows so that side p and side n see the same neighbours, and a dummy half unit with its gate on VSS closes each end of both rows.
- The memory bias (the Mr replica and its 1000:1 current source) and the two Y regulators, side p on the left, with the regulator capacitors (MIM, 10 by 10 um) beside them. Each capacitor's bottom plate runs out on M3 to its 6 kOhm series resistor (res_high_po_0p35, L5.05), which lies along the capacitor's top edge on the outer side, and the resistor's outer head rises on M1 to the VSS ring; the cell's size did not change. The mirror node of each regulator is bussed on the inner side, away from RG, so that the regulator output does not couple back into its own mirror. The VDD rails of the bias rows are tied together at both ends and rise on M1 to the top VDD ring, so no supply strap crosses the OTAs.

OTA-A fills the left half and OTA-B the right half, row by row from the bottom: the input pair, the tail with the load sources, the PMOS cascodes, the NMOS cascodes, and the sinks, with the common-mode sense capacitors and resistors on top. The input pair is interdigitated as 1 2 2 1 1 2 2 1 in units of two fingers, with a dummy unit at each end. The cascodes of each output sit together under that output's drop, with their bias diode between the two groups, so that the G and Cm output tracks never run side by side. The two sense resistors of each OTA are one array of a dummy, rs1, rs2 and a dummy, and the two sense capacitors sit side by side above the sinks with their bottom plates joined at the centre.

The height of the OTA rows follows the widths in `ota_size`. When the sense resistors of an OTA come within 1.8 um of the top ring, the cell top is raised, and when the output drops of an OTA reach under the regulator capacitors, those capacitors are raised to keep 1.4 um (capm.11) from that M3. Neither applied at the sizes of the corner closing, and which of them applies at the present sizes was not checked; the outline stayed 111.8 by 104.2 um when every OTA device but the pair and the PMOS cascode bias went to 4/3 of its width, with DRC and LVS clean (`signoff run signoff/zvs_core.toml --only drc,lvs`). The script stops on a finger width off the 5 nm grid, as 1.25 times the present b4 (1.4375 um) and b5 (3.4375 um a finger) would be.

The loop-break ports (GP_DRIVE and GP, CMP_DRIVE and CMP, CMSA_DRIVE and CMSA and their side n partners) are pins placed where the two nets meet, at the OTA outputs and at the sense node, so that the channel joins them without a wire of its own.

## Checks

`signoff run signoff/zvs_core.toml` runs Magic's full DRC rules and the kit's KLayout deck (density and antenna rules are not run, as the command notes), netgen LVS against cells/zvs_core.sp, and capacitance extraction. The channel's configuration simulates the extracted netlist in place of the schematic (its `layout` key for `zvs_core`), and `scripts/block_run.py --layout` does the same for the block testbenches. The planted fault tests/faults/dummy_switch_phase.patch drives the dummy switches of both sides from PHI1 instead of PHI2 in the script, and `lvs` fails on it.

The extracted netlist has one transistor for each finger, 212 in all against 80 in the schematic, and about 1060 fF of wiring capacitance. Each finger is simulated at its own width, which the schematic's single wide devices do not capture: on `core_step` at tt the extracted core settles in 6.21 ns, the same netlist with its fingers merged back into single devices in 5.89 ns, and with the fingers merged and then split in two in 6.23 ns, so the width of a finger, not the wiring, accounts for most of that difference.

## Design failures

| failure | cause | fix |
|---|---|---|
| A via1 short of its m1 overlap, and a via3 that came out of the GDS with no cut | Each edge of a via was rounded to the grid on its own from an off-grid centre | Vias put their centre on the grid first |
| A script error still left the make target green | Magic exits with 0 after an error in a batch script | The target deletes the GDS first and fails unless a new one was written |
| OTA-A and OTA-B margin 42 degrees at ff_hot in the first extracted run | The loop-break pins sat at the cell edge, so G, the Cm lead and the sense node each carried a wire across half the cell, which loaded the OTA outputs | The pins moved to the OTA outputs and the sense node; 47 degrees |
| Memory-loop margin still 47 degrees at ff_hot, and a first-period tail that left the channel's settling at 12.5 ns (ss_hot) and 10.5 ns (ff_hot) | The drawn wiring on G and the sense node brought back the sense doublet (see the core note) and moved the memory loop's second pole down | Controlled sinks W3/L0.35, sense capacitors 4 by 6.25 um and Cm 9 by 7.5 um (0.13 pF): 52.9 degrees at ff_hot and settling 7.0 to 9.0 ns in the channel |
| Y regulator margin 40.7 degrees at ss_hot drawn | In hold, Y couples back to G through the memory units, and the regulator's mirror node ran beside its output; with 0.1 pF on RG the crossover sat too close to the mirror pole | The mirror node was bussed away from RG, the mirror devices cut to W2/L0.5 to raise their pole, and the regulator capacitor raised to 0.2 pF: 57.5 degrees on the block testbench, 59.8 in the channel |
| Fewer, wider fingers (input pair in single W8 fingers, PMOS cascodes and their bias diode in two fingers, fixed sinks in one), tried to cut the extracted transistor count and the run time | The taller rows pushed the OTA into the centre column: DRC errors at the bias rows and VDD shorted to VSS in LVS; with the PMOS cascodes and their diode alone the same happened | Not taken; the finger counts stay, and the run time came from the simulator settings below |
| VDD shorted to VSS in LVS with every OTA width other than the input pair's at 1.2 times, and with the tail, its load sources or the PMOS master diode alone at 1.5 times | The three VDD rails of the bias block were strapped out on M1 to the side rings at fixed heights (77.2, 81.5 and 85.8 um), straight over the space above each OTA. Rows that grow taller lift the top heads of the sense resistor array (the dummies on VSS and the sense segments) into the lowest strap once they add up to about 2.5 um, and the tail row, whose height these three devices set, grows the most | The bias rails rise to the top ring beside the bias block instead. With the present sizes only those straps changed, and the extracted netlist has the same devices and nets, with 4.6 % less capacitance on VDD and 3.9 % less on VSS (less than 1 % on every other net above 5 fF) |
| MIM spacing errors (capm.11) under the regulator capacitors, with every OTA width other than the input pair's at 2 times | The drop of each G output reached under the regulator capacitor's bottom plate | The regulator capacitors are raised to keep 1.4 um from the highest M3 of the OTAs, and the cell top is raised with the sense resistors. The 2 times widths then pass DRC, LVS and the core's row (`signoff run signoff/zvs_core.toml` on a copy with those widths), with the cell 1.25 um taller |
| MIM spacing errors beside the sense capacitors | The output drops ran inside the capm.11 keep-out of the capacitors | Each output drops past the capacitors just outside the keep-out |

## Simulation time

One transistor per finger makes the extracted core the largest part of every channel run: the function testbench at tt took 407 s against 138 s for the schematic, with the same number of time points. On `core_step` alone the extracted core took 49 s and the same netlist with its fingers merged 12.9 s, but merged fingers are not what is drawn (see above), and drawing fewer, wider fingers moved the rows of the script into each other, so the finger count was kept. The runs got their time back from the simulator settings instead: the largest time step of the long decks went from the print step (50 ps, which ngspice takes as the limit when none is given) to 200 ps, 50 ps for the step deck and 0.5 ns for the start-up deck, which left the function and start-up figures unchanged to four digits, and the channel configuration went from reltol=1e-4 to ngspice's default of 1e-3. The second change, measured at one corner each against 1e-4:

| figure (testbench, corner) | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| held_error_ua (function, tt) | 0.194 | 0.198 |
| settling_ns (step, tt, 200 ps largest step) | 7.149 | 7.156 |
| hd3_dbc (hd3, tt) | -72.92 | -73.21 |
| linearity_ua (ramp, tt) | 0.153 | 0.151 |
| droop_ua (droop, ss_hot) | 0.133 | 0.137 |
| pm_ota_a_deg (loops, ff_hot) | 52.92 | 52.92 |

Each difference is under 2 % of its limit, and each run took about a third of the time.
