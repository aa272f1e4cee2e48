# Offset

## Where the offset comes from

The held differential output at zero input carries the mismatch of the split (the K' unit against the two K units on each side), of the memory units (MM against the three MO units), of the memory units' degeneration resistors, and a small remainder from the tails, OTA-M and the OTAs of the core. The split's error on each side is its fractional current error times the common-gate current that it carries at zero input, about 100 uA, and the memory's error is its fractional error times the 100 uA of the three output units. Both grow with the bias currents of the channel, not with the signal.

The threshold sensitivities (`python3 scripts/block_run.py input_offset CORNER` and `core_contrib CORNER`, schematic) raise each threshold by 1 mV and scale the change by the kit's sigma(VT), so they cover the threshold term alone. The kit's mismatch model also varies the oxide thickness, and voff in nfet_01v8, so the same testbenches run with mismatch seeds (`input_offset --seed N` and `core_mismatch --seed N`, seeds 1 to 200) give each block's whole share. For the present design, as differential sigma:

| contributor (testbench) | tt | ff_cold |
|---|---|---|
| split and tails, threshold sensitivities (input_offset) | 1.23 uA | 1.43 uA |
| input stage and OTA-M, seeds 1 to 200 (input_offset) | 1.17 uA | 1.36 uA |
| MM, threshold sensitivities (core_contrib) | 0.82 uA | 0.97 uA |
| MO, threshold sensitivities (core_contrib) | 0.47 uA | 0.56 uA |
| core with its resistors, seeds 1 to 200 (core_mismatch) | 1.19 uA | 1.37 uA |
| root sum of the two seeded runs | 1.67 uA | 1.93 uA |
| channel, the 100 seeds of the offset rows (offset) | 1.506 uA | 1.742 uA |

ff_cold is ff at 1.9 V and -40 C on the low resistor and capacitor corners, the crossing where the offset is largest (section Crossings against tt). The block runs drive the blocks with ideal share currents and VG, so their root sum stands about 5 % (former design) to 11 % (present design) above the channel's own figure, at both corners.

The offset grows toward low temperature, fast transistors and the low resistor corner, because gm/I of the split and memory units rises there. At ff_cold the split's sensitivity is 17 % above tt and the memory units' 18 %. A memory unit's current error is (gm/I) dVT / (1 + gm R), and in the former units (W6.9/L0.61 on 3.0 kOhm) gm rose by 19 % while the low poly corner took 16 % off R, so gm R stayed near 1.46 at the top of the share and the degeneration absorbed none of the rise. The memory units now carry 4.4 kOhm (res_high_po_1p41, L18), with gm R of 1.36 to 2.30 over the share at tt, which divides their threshold and current-factor mismatch by 2.4 to 3.3 and makes their error depend less on gm/I (section Memory study).

## Split study

Each candidate was run with a copy of cells/ in which only input_stage.sp and the VINREF replica in bias.sp were changed, so that the replica stays at the split's current density (`python3 scripts/block_run.py input_offset tt --cells COPY`, `input_step` and `input_window` likewise). A fixed current into X lets the tail carry less, so the split works at a smaller common-gate current while the memory keeps its 20 to 47 uA. It is a copy of the tail bias (pfet_01v8, L 4 um) and adds its own mismatch times three, which the tail line of the table includes.

| candidate | split and tails, per side | K' settling, worse side / difference, tt | same at ss_cold, ss_hot, ff_hot | VINREF room at ss_cold |
|---|---|---|---|---|
| W16/L0.75, IT 163.5 uA (former) | 1.25 uA | 4.08 / 3.95 ns | 4.00 / 3.98, 5.03 / 4.86, 3.87 / 3.86 ns | 41 mV |
| W16/L1.0 | 0.97 uA | 3.57 / 3.49 ns | not run | 5 mV |
| W16/L1.25 | 0.79 uA | 4.80 / 2.67 ns | not run | not run |
| W16/L0.75, IT 123.5 uA, 13.4 uA into X | 0.95 uA | 4.88 / 3.54 ns | not run | not run |
| W16/L1.0, IT 123.5 uA, 13.4 uA into X | 0.76 uA | 8.53 / 4.44 ns | not run | not run |
| W16/L1.0, IT 143.5 uA, 6.7 uA into X | 0.87 uA | 4.12 / 3.53 ns | 4.44 / 3.57, 4.66 / 4.33, 5.65 / 3.39 ns | 23 mV |
| W12/L1.0, IT 143.5 uA, 6.7 uA into X | 0.88 uA | 4.30 / 3.20 ns | not run | not run |

The longer unit buys offset as 1/L, because in strong inversion a unit's fractional current error does not depend on its width, and the smaller common-gate current buys it as the square root of the current. The last but one row (split 1.23 uA differential with the tails) was taken into the channel attempts. It keeps the difference settling at the block level and leaves 23 mV of VINREF room at ss_cold.

## Memory study

Each memory unit is nfet_01v8 W8.3/L0.61 with its own 4.4 kOhm source resistor (res_high_po_1p41, L18), 0.21 V of drop at 47 uA at tt. The resistor and VG are the same poly, so MM keeps its VDS at every corner. The candidates below were each drawn (layout/zvs_core.tcl from its mem_w, mem_l and mem_res_l), extracted, and run in the channel by `signoff sim benches/crossings.toml BENCH --corner CORNER` in a copy of the project. The core's offset is core_mismatch over seeds 1 to 200 on the schematic. The margin is the worse of OTA-A and OTA-B at ss_hot_low (ss, 1.7 V, 125 C, low R and C), where the memory loop margin is lowest, and the headroom is the OTA's smallest VDS - VDSAT by core_op on the extracted core at ff_hot_lv (ff, 1.7 V, 125 C, high R and C), where G is highest.

| candidate | core offset, tt / ff_cold | margin, ss_hot_low | settling, ss_hot / ff_hot | headroom, ff_hot_lv | taken |
|---|---|---|---|---|---|
| W6.9/L0.61 on 3.0 kOhm (former) | 1.57 / 1.83 uA | 48.9 deg | 9.16 / 9.18 ns | 25.2 mV | no |
| W13.8, 4.4 kOhm | 0.99 / 1.14 uA | 44.3 deg | 11.98 / 12.06 ns | not run | no |
| W13.8, 4.4 kOhm, lead resistor 6.2 um | not run | 46.3 deg | 8.72 / 10.81 ns | not run | no |
| W6.9, 4.4 kOhm | 1.26 / 1.46 uA | 57.4 deg | 9.50 / 6.35 ns | -21.6 mV | no |
| W6.9, 5.8 kOhm (L24) | 1.05 / 1.22 uA | 63.2 deg | 12.07 / 5.84 ns | -18.4 mV at ss_hot | no |
| W8.3, 5.8 kOhm | 0.99 / not run | 59.3 deg | 11.11 / 7.65 ns | 6.4 mV at ss_hot | no |
| W9.66, 4.4 kOhm | 1.12 / 1.29 uA | 50.9 deg | 8.38 / 10.23 ns | not run | no |
| W8.3, 4.4 kOhm | 1.18 / 1.37 uA | 53.8 deg | 8.76 / 9.56 ns | 0.4 mV | with the cascode bias below |
| W8.3, 4.4 kOhm, LVT cascode bias diode | 1.19 / 1.37 uA | 53.6 deg | 8.75 / 6.68 ns | 69.9 mV | yes |

Two more were run on the schematic only: W6.9 on 4.4 kOhm of res_high_po_2p85 (L37.6), four times the resistor area, gave 1.21 and 1.43 uA, so the resistors' own mismatch is a small part of the core's share; W9.2/L0.46 on 4.4 kOhm, the same gate area at a wider W/L, gave 1.35 and 1.58 uA.

Width buys offset fastest but loads G, and the memory loop's margin at ss_hot_low fell with it. Degeneration buys offset, margin and speed at ff_hot together, because the memory loop's transconductance falls toward 1/R and its spread over the corners with it, but each 0.1 V of source drop lifts G by about as much. With 4.4 kOhm G rose by 73 mV at ss_hot, and the G-side PMOS cascode of OTA-A (xa_3) lost all its room at ff_hot_lv while the load sources kept 180 mV there. The cascode gate came from a standard-VT diode, which leaves the load sources the difference of the two thresholds, and that gave them 71, 191 and 262 mV over VDSAT at ss_hot, ff_hot_lv and fs. It is now an LVT diode like the cascodes, W0.84/L0.5 at about seven times their current density, so the load sources keep 60 to 130 mV over VDSAT at every corner and crossing and the rest of the supply goes to the cascodes (core note, Design).

## Attempts in the channel

Each attempt was run in a copy of the project with the changed cells and layout script, the core drawn and extracted, by `signoff sim signoff/channel.toml BENCH --corner CORNER --out FOLDER`. The former design's figures are those of its last full run (`make signoff` on the revision before the change).

| attempt | change | offset, 100 samples | OTA-A margin, ff_hot | settling, tt / ss_cold / ss_hot / ff_hot | other figures |
|---|---|---|---|---|---|
| former design | none | 2.48 uA | 52.8 deg | 7.05 / 7.40 / 7.32 / 8.84 ns | every row met |
| 1 | split W16/L1.0 with IT 143.5 uA and 6.7 uA into X, memory units 1.5 times | **1.95 uA** | 47.9 deg (OTA-B 48.0) | not run | loops missed at ff_hot |
| 2a | as 1, Cm lead resistor 5.0 um (from 3.8) | not run | 48.6 deg | not run | |
| 2b | as 1, lead resistor 6.2 um | not run | 48.8 deg | ss_cold 8.35, ss_hot 10.62, ff_hot 9.50 ns | settling missed at ss_hot |
| 2c | as 2b, Cm 15 % larger | not run | 54.4 deg | ss_cold 10.69, ss_hot 11.47, ff_hot 9.35 ns | settling missed |
| 2d | as 2b, Cm 25 % larger | not run | 55.2 deg (51.6 at ss_cold) | 9.16 / 11.74 / 12.35 / 9.10 ns | settling missed at both ss corners; HD3 -68.5, -68.8, -66.3, -66.8 dBc; linearity 0.297 uA at ss_hot; held error 0.71 uA at ss_hot; headroom 66.7 mV at ss_hot |
| 3a | as 2b, OTA-A and OTA-B bias at 24 uA (from 20) | not run | 51.1 deg | ss_hot 10.51 ns | headroom 8.3 mV at ss_hot |
| 3b | as 2b, OTA bias at 26 uA | not run | 53.2 deg | ss_hot 10.44 ns | headroom -24 mV at ss_hot |
| 3c | as 2b, every OTA-A and OTA-B width and the bias at 1.5 times, so that the currents grow at the same VDSAT | not run | not run | not run | the layout script draws a VDD to VSS short at these widths (LVS of `signoff run signoff/zvs_core.toml`) |

Two runs split attempt 2b's settling at ss_hot: the new split with the drawn core gives 9.38 ns, and the larger memory units with the drawn input stage give 10.17 ns. Both halves of the offset cut therefore slow the channel at ss_hot, where the memory loop is slowest, and the larger gate load also takes the memory-loop margin at ff_hot. More Cm restores the margin and slows the loop further, and more OTA current restores the margin but spends the OTA's headroom at ss_hot, because the bias cell alone cannot raise the current without raising every VDSAT.

Attempt 3c was first tried on the netlist rather than in the layout. In a copy of attempt 2b's extracted core, every OTA-A and OTA-B transistor was widened (drain and source areas with it) and the two OTA bias currents of the bias cell raised by the same factor, and the channel was run with that netlist as the core's schematic (`signoff sim signoff/channel.toml BENCH --corner CORNER --schematic`). The wiring capacitance is that of the narrower OTA, so these figures show what a redraw could buy and are not a drawn design.

| OTA widths and current | pair | OTA-A margin, ff_hot | settling, ss_hot | headroom, ss_hot | other figures |
|---|---|---|---|---|---|
| 1.5 times | 1.5 times | 49.5 deg | 9.81 ns | 65.5 mV | settling 9.09 ns at ss_cold |
| 2 times | 2 times | 46.1 deg | 10.79 ns | 65.9 mV | settling 9.68 and 8.82 ns at ss_cold and ff_hot |
| 1.5 times, Cm 8 % larger | 1.5 times | 50.0 deg | 10.36 ns | 65.5 mV | |
| 1.5 times | unchanged | 52.4 deg (50.4, 48.6 and 51.7 deg at tt, ss_cold and ss_hot) | 9.93 ns | 65.6 mV | settling 7.56, 9.12 and 8.41 ns at tt, ss_cold and ff_hot; HD3 -69.0, -69.7, -67.0 and -67.3 dBc; linearity 0.183, 0.214, 0.243 and 0.166 uA; droop 0.152 and 0.103 uA at ss_hot and ff_hot |

The last row keeps the pair at its present size, so that node A carries no more capacitance. It meets settling, HD3, linearity and droop at the four corners and the margin at ff_hot, but leaves 48.6 degrees at ss_cold.

The layout script then drew a short from VDD to VSS when the OTA tail, its load sources or the PMOS master diode were widened, because supply straps of the bias block crossed the space that taller OTA rows grow into. With that mended (layout note, design failures), the OTAs were drawn at the new widths and the channel run with the drawn core extracted.

| attempt | change from 2b | OTA-A margin, tt / ss_cold / ss_hot / ff_hot | settling, tt / ss_cold / ss_hot / ff_hot | taken |
|---|---|---|---|---|
| 4a | OTA widths and bias 1.5 times, pair unchanged, drawn | 49.9 / 48.1 / 51.2 / 51.8 deg | 7.67 / 9.21 / 10.05 / 8.44 ns | no |
| 4b | OTA widths and bias 1.25 times, pair unchanged, drawn | 50.8 / 49.3 / 52.2 / 50.8 deg | 7.82 / 8.08 / 10.37 / 8.97 ns | no |
| 4c | as 4a with the lead resistor back at 3.8 um | 55.1 / 55.3 / 56.5 / 51.4 deg | 7.63 / 7.41 / 9.16 / 9.18 ns | yes |

With the faster OTA the limiting loop of 4a is no longer the memory loop (62 to 81 degrees except 52.5 at ff_hot) but the hold loop while sampling, broken at the Cm plate, at 48.1 degrees at ss_cold. The longer lead resistor of attempt 2 had helped the memory loop and costs this one, so 4c returns it to 3.8 um. Attempt 4c was taken: split units W16/L1.0 with the tail at 143.5 uA and 6.7 uA into each X, memory units W6.9/L0.61, and every OTA-A and OTA-B device but the pair at 1.5 times its width and current from a 30 uA bias. Its memory units and PMOS cascode bias were changed again for the cold crossings (section Memory study).

## Result

The drawn core with the OTAs at 4/3 of their width and current (core note, Settling at the crossed passives) meets the offset row at 1.589 uA over its 100 samples at tt and the row offset_ff_cold at 1.844 uA over the same seeds at ff, 1.9 V, -40 C on the low passives (`signoff sim signoff/channel.toml offset --corner tt --at temp=27 --samples 100` and `--corner ff_hot --at temp=-40`). Over 300 seeds at tt the sigma is 1.666 uA (seeds 101 to 300 alone 1.707 uA, `make offset-stats`). The cold crossings stand 1.039 to 1.173 times above tt on the same 32 seeds (section Crossings against tt), so on the 300-seed figure ff_cold comes to 1.954 uA and ss_cold_hv to 1.948 uA, 2.3 and 2.6 % under the 2 uA limit, and ss_cold to 1.73 uA. Each redrawing of the core has numbered part of the extracted devices anew, and the fixed seeds then give those devices another draw: the same statistic gave 1.612 uA at tt (1.86 uA at ff_cold) on the drawing before the regulators' series resistors and 1.740 uA on the drawing with them (2.02 uA at ff_cold), whose seeds 1 to 8 at tt gave -0.32, -0.79, 0.75, -1.51, -2.65, 2.30, 3.41 and 0.54 uA against -1.26, 1.90, 0.55, -3.25, -0.37, 1.10, 1.47 and -0.74 uA before it. The three 300-seed sigmas are three draws of nearly the same figure, each with a standard error of about 4 %; pooled over the 900 samples they give about 1.67 uA at tt and about 1.96 uA at ff_cold, 2 % under the limit, which is inside that error; this stands in signoff/pending.

The memory units' degeneration also steadied the memory loop over the corners: the OTA-A and OTA-B margins are 57.0 degrees at worst over the four corners (ff_hot) and 54.0 degrees at the crossings (ss_hot_low) on the present core. It also slowed the return of the Y nodes after a step, which the regulators' series resistors mend (core note, Settling of both step directions); settling, the worse of a rising and a falling step, is 6.48 to 8.57 ns at the four corners with the OTAs at 4/3 of their width and current. The costs are in HD3, -69.1 to -66.1 dBc over the corners (-68.8 dBc at tt), and linearity, 0.242 uA at ss_hot against 0.3 uA. The model's noise estimate falls to 1.04 uA at tt and 1.25 uA at ff_hot (model note, Noise). These figures are from the clean-clone CI run of the present core, and `make crossings` for the crossing.

## Design failures

| failure | cause | fix |
|---|---|---|
| Offset sigma 2.18 uA over the row's 100 seeds at ff, 1.9 V, -40 C on the low passives (`signoff sim signoff/channel.toml offset --corner ff_hot --at temp=-40 --samples 100`), against 2 uA; the row had been judged at tt alone | gm/I of the split and memory units rises at the cold and fast end, and the memory units' gm R stayed near 1.46 because the low poly corner took from R what the transistor added to gm | Memory units on 4.4 kOhm (gm R 1.36 to 2.30) at W8.3, and row offset_ff_cold in signoff/channel.toml: 1.742 uA there and 1.506 uA at tt on the same 100 seeds |
| With 4.4 kOhm the G-side PMOS cascode of OTA-A lost its room at ff_hot_lv | The larger source drop lifts G | LVT PMOS cascode bias diode (core note, design failures) |

## Supply current

The channel takes 2.41 mA at tt (`signoff sim signoff/channel.toml supply`), within the 3.0 mA that it may use; 0.31 mA of it came after the offset work, for the memory loop's damping on the low passives (core note, Settling at the crossed passives). The offset work added 0.32 mA to OTA-A and OTA-B, whose hold loop must keep pace with the larger memory units (attempts 3 and 4), and took 27 uA from the input stage, because the tails carry 20 uA less each and the X sources 6.7 uA each. More OTA bias from the bias cell alone, without the widths, had bought margin at the cost of the OTA's headroom at ss_hot (attempts 3a and 3b). The degeneration for the cold crossings costs no current.

## Statistic over more seeds

The offset row is the sigma of the held differential output at zero input (offset.offset_ua) over 100 fixed-seed mismatch samples at tt. A sigma estimated from n samples carries a relative standard error of about 1/sqrt(2(n - 1)), which is 7 % at 100 samples and still 4 % at 300. A margin of a few percent lies inside that uncertainty, so the same figure is also taken over 300 seeds outside CI (`make offset-stats`). signoff gives sample k seed k, so seeds 1 to 100 of the long run are exactly the row's own samples.

scripts/offset_stats.py reads each sample's offset_ua from the log of its post and its seed from the `.option seed` line of its deck. It refuses a run in which a seed of 1 to N is missing or stands twice, a figure is printed more or less than once or is not a finite number, or the run holds fewer or more samples than asked. It also requires the row's sigma that signoff wrote to spec/values.csv, which signoff writes only when every sample gave a value, and the two must agree. Each run names its corner's own temperature with `--at` (tt at 27 C), because the row offset_ff_cold carries a temperature of its own and would otherwise run a second set of samples at -40 C. The script refuses a sample folder of another corner or temperature.

It then reads the runs of the crossings under build/offset-stats/crossings, each over seeds 1 to CROSSING_SAMPLES (32), and gives for each the sigma there, the sigma at tt on the same seeds, their ratio, the correlation of the two sets, and the ratio applied to the tt sigmas over 100 and 300 seeds. A crossing whose run is missing, short, or at another temperature fails the target. The seeds are the same draws at every corner, so the ratio carries much less sampling error than either sigma (a correlation of 0.997 to 0.999 in the run below).

Sigma is the sample standard deviation about the mean, with n - 1 in the denominator, as in signoff's sigma statistic. A three-sample run (`make offset-stats SAMPLES=3 JOBS=2`) gave 0.560354 uA from signoff and from the script, against 0.458 uA with n in the denominator.

The script computes the mean and sigma over seeds 1 to 30, 1 to 100, 1 to 300 and 101 to 300, and the smallest and largest sigma over every window of 30 consecutive seeds. Seeds 101 to 300 are independent of the row's own samples. It writes the section below and build/offset-stats/offset_stats.json, from which scripts/datasheet.py quotes the 300-sample sigma beside the row's own figure. Where that file is absent, the datasheet says that `make offset-stats` was not run. It rejects a file whose sigma over the row's own seeds differs from the row's figure, because such a file comes from another revision of the channel, and a file of a shorter run, which cannot be checked so.

## Results over 300 seeds

<!-- generated by scripts/offset_stats.py: statistics -->
Run: `signoff sim signoff/channel.toml offset --corner tt --at temp=27 --samples 300 --out build/offset-stats`, read by `python3 scripts/offset_stats.py build/offset-stats 300` (`make offset-stats`). The figure is offset.offset_ua at tt.

| seeds | samples | mean (uA) | sigma (uA) |
|---|---|---|---|
| 1 to 30 | 30 | -0.049 | 1.794 |
| 1 to 100 | 100 | -0.000 | 1.589 |
| 1 to 300 | 300 | -0.047 | 1.666 |
| 101 to 300 | 200 | -0.071 | 1.707 |

Over the 271 windows of 30 consecutive seeds, sigma ranges from 1.137 uA (seeds 264 to 293) to 2.223 uA (seeds 204 to 233).
<!-- end -->

## Crossings against tt

<!-- generated by scripts/offset_stats.py: crossings -->
Runs: `signoff sim benches/crossings.toml offset --corner NAME --at temp=TEMPERATURE --samples 32 --out build/offset-stats/crossings/NAME` for each crossing below, read by `python3 scripts/offset_stats.py` (`make offset-stats`). Seeds 1 to 32 at each crossing are compared with the same seeds of the tt run.

| corner | temperature (C) | sigma (uA) | sigma at tt, same seeds (uA) | ratio | correlation | sigma from tt over 1 to 100 (uA) | sigma from tt over 1 to 300 (uA) |
|---|---|---|---|---|---|---|---|
| ff_cold | -40 | 2.086 | 1.779 | 1.173 | 0.999 | 1.864 | 1.954 |
| tt_cold_lv | -40 | 1.938 | 1.779 | 1.089 | 0.999 | 1.732 | 1.815 |
| ss_cold_hv | -40 | 2.080 | 1.779 | 1.169 | 0.999 | 1.858 | 1.948 |
| ss_cold | -40 | 1.848 | 1.779 | 1.039 | 0.997 | 1.651 | 1.731 |
| ss_cold_low | -40 | 2.048 | 1.779 | 1.151 | 0.999 | 1.830 | 1.918 |
| ff_hot | 125 | 1.710 | 1.779 | 0.961 | 0.997 | 1.527 | 1.601 |
| ss_hot | 125 | 1.513 | 1.779 | 0.851 | 0.999 | 1.352 | 1.418 |
<!-- end -->
