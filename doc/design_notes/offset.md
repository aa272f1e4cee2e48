# Offset

## Where the offset comes from

The held differential output at zero input carries the mismatch of the split (the K' unit against the two K units on each side), of the memory units (MM against the three MO units), of the memory units' degeneration resistors, and a small remainder from the tails, OTA-M and the OTAs of the core. The split's error on each side is its fractional current error times the common-gate current that it carries at zero input, about 100 uA, and the memory's error is its fractional error times the 100 uA of the three output units. Both grow with the bias currents of the channel, not with the signal.

By threshold sensitivities at tt (`python3 scripts/block_run.py input_offset tt` and `python3 scripts/block_run.py core_contrib tt`, schematic), the design before this change gave the contributors below, as differential sigma. The resistors are not covered by the sensitivities, and their share is the remainder against the core's own mismatch run.

| contributor | former design | budget |
|---|---|---|
| split, both sides | 1.74 uA | 1.45 uA |
| MM | 1.35 uA | 0.85 uA |
| MO | 0.78 uA | 0.55 uA |
| degeneration resistors | about 0.4 uA | 0.35 uA |
| tails, OTA-M, OTA-A/B, regulators | 0.33 uA | 0.33 uA |
| root sum of squares | 2.39 uA | 1.84 uA |

The sum agrees with that design's 300-sample figure, 2.425 uA (`make offset-stats` on the revision before the change). The row's 2 uA therefore needs both the split and the memory to come down, because neither alone can reach it.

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

The memory units were grown to 1.5 times their area at the same W/L (W6.9/L0.61 for W5.6/L0.5), so that G and the degeneration stay where they are. The core's sensitivities then give MM 1.11 uA and MO 0.64 uA (`core_contrib` at tt with the changed cells), against 1.35 and 0.78 uA. layout/zvs_core.tcl draws the new units from its mem_w and mem_l without other change, and the drawn core passes DRC, LVS and its own row (`signoff run signoff/zvs_core.toml` in the copy).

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

With the faster OTA the limiting loop of 4a is no longer the memory loop (62 to 81 degrees except 52.5 at ff_hot) but the hold loop while sampling, broken at the Cm plate, at 48.1 degrees at ss_cold. The longer lead resistor of attempt 2 had helped the memory loop and costs this one, so 4c returns it to 3.8 um. Attempt 4c is the design of this revision: split units W16/L1.0 with the tail at 143.5 uA and 6.7 uA into each X, memory units W6.9/L0.61, and every OTA-A and OTA-B device but the pair at 1.5 times its width and current from a 30 uA bias.

## Result

`make signoff` on this revision, with the core drawn and extracted, meets the offset row at 1.870 uA over its 100 samples (2.475 uA before). Over 300 seeds the sigma is 1.922 uA (seeds 101 to 300 alone 1.950 uA), above the plan's design target of 1.85 uA, so the row's margin of 6.5 % is about the standard error of a 100-sample sigma and a later change that adds offset can take it away. Every other binding row stays met at its corners. The costs are in the rows that had margin: transistor HD3 is -69.6 to -67.0 dBc against -74.6 to -71.7, the model's HD3 at tt -67.7 dBc misses its -72 dBc stretch row, linearity is 0.220 uA at worst against 0.195, and the smallest OTA headroom 59.5 mV at ss_cold. Settling is 9.18 ns at worst (ff_hot) and the OTA-A margin 51.4 degrees (ff_hot), both closer to their limits than before (8.84 ns, 52.8 degrees). The model's noise estimate falls from 1.42 to 1.31 uA at tt (model note, Noise). The stretch row x_hold is now met (48.3 mV at worst).

By the threshold sensitivities at tt (`python3 scripts/block_run.py input_offset tt` and `core_contrib tt`), the split and tails with the X sources give 0.869 uA a side (1.23 uA differential) and the core MM 1.11 uA and MO 0.64 uA, whose sum with the resistors' 0.4 uA is 1.83 uA.

## Supply current

The channel takes 2.10 mA at tt (1.79 mA before), within the 3.0 mA that it may use. The 0.32 mA more goes to OTA-A and OTA-B, whose hold loop must keep pace with the larger memory units (attempts 3 and 4), and the input stage takes 27 uA less, because the tails carry 20 uA less each and the X sources 6.7 uA each. More OTA bias from the bias cell alone, without the widths, had bought margin at the cost of the OTA's headroom at ss_hot (attempts 3a and 3b).

## Statistic over more seeds

The offset row is the sigma of the held differential output at zero input (offset.offset_ua) over 100 fixed-seed mismatch samples at tt. A sigma estimated from n samples carries a relative standard error of about 1/sqrt(2(n - 1)), which is 7 % at 100 samples and still 4 % at 300. A margin of a few percent lies inside that uncertainty, so the same figure is also taken over 300 seeds outside CI (`make offset-stats`). signoff gives sample k seed k, so seeds 1 to 100 of the long run are exactly the row's own samples.

scripts/offset_stats.py reads each sample's offset_ua from the log of its post and its seed from the `.option seed` line of its deck. It refuses a run in which a seed of 1 to N is missing or stands twice, a figure is printed more or less than once or is not a finite number, or the run holds fewer or more samples than asked. It also requires the row's sigma that signoff wrote to spec/values.csv, which signoff writes only when every sample gave a value, and the two must agree.

Sigma is the sample standard deviation about the mean, with n - 1 in the denominator, as in signoff's sigma statistic. A three-sample run (`make offset-stats SAMPLES=3 JOBS=2`) gave 0.560354 uA from signoff and from the script, against 0.458 uA with n in the denominator.

The script computes the mean and sigma over seeds 1 to 30, 1 to 100, 1 to 300 and 101 to 300, and the smallest and largest sigma over every window of 30 consecutive seeds. Seeds 101 to 300 are independent of the row's own samples. It writes the section below and build/offset-stats/offset_stats.json, from which scripts/datasheet.py quotes the 300-sample sigma beside the row's own figure. Where that file is absent, the datasheet says that `make offset-stats` was not run. It rejects a file whose sigma over the row's own seeds differs from the row's figure, because such a file comes from another revision of the channel, and a file of a shorter run, which cannot be checked so.

## Results over 300 seeds

<!-- generated by scripts/offset_stats.py: statistics -->
Run: `signoff sim signoff/channel.toml offset --corner tt --samples 300 --out build/offset-stats`, read by `python3 scripts/offset_stats.py build/offset-stats 300` (`make offset-stats`). The figure is offset.offset_ua at tt.

| seeds | samples | mean (uA) | sigma (uA) |
|---|---|---|---|
| 1 to 30 | 30 | -0.175 | 1.994 |
| 1 to 100 | 100 | -0.011 | 1.870 |
| 1 to 300 | 300 | -0.096 | 1.922 |
| 101 to 300 | 200 | -0.138 | 1.950 |

Over the 271 windows of 30 consecutive seeds, sigma ranges from 1.434 uA (seeds 165 to 194) to 2.364 uA (seeds 195 to 224).
<!-- end -->
