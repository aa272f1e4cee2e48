# Offset

## Where the offset comes from

The held differential output at zero input carries the mismatch of the split (the K' unit against the two K units on each side), of the memory units (MM against the three MO units), of the memory units' degeneration resistors, and a small remainder from the tails, OTA-M and the OTAs of the core. The split's error on each side is its fractional current error times the common-gate current that it carries at zero input, about 100 uA, and the memory's error is its fractional error times the 100 uA of the three output units. Both grow with the bias currents of the channel, not with the signal.

By threshold sensitivities at tt (`python3 scripts/block_run.py input_offset tt` and `python3 scripts/block_run.py core_contrib tt`, schematic), the drawn design gives the contributors below, as differential sigma. The resistors are not covered by the sensitivities, and their share is the remainder against the core's own mismatch run.

| contributor | today | budget |
|---|---|---|
| split, both sides | 1.74 uA | 1.45 uA |
| MM | 1.35 uA | 0.85 uA |
| MO | 0.78 uA | 0.55 uA |
| degeneration resistors | about 0.4 uA | 0.35 uA |
| tails, OTA-M, OTA-A/B, regulators | 0.33 uA | 0.33 uA |
| root sum of squares | 2.39 uA | 1.84 uA |

The sum agrees with the 300-sample figure of the drawn design (2.43 uA, below). The row's 2 uA therefore needs both the split and the memory to come down, because neither alone can reach it.

## Split study

Each candidate was run with a copy of cells/ in which only input_stage.sp and the VINREF replica in bias.sp were changed, so that the replica stays at the split's current density (`python3 scripts/block_run.py input_offset tt --cells COPY`, `input_step` and `input_window` likewise). A fixed current into X lets the tail carry less, so the split works at a smaller common-gate current while the memory keeps its 20 to 47 uA. It is a copy of the tail bias (pfet_01v8, L 4 um) and adds its own mismatch times three, which the tail line of the table includes.

| candidate | split and tails, per side | K' settling, worse side / difference, tt | same at ss_cold, ss_hot, ff_hot | VINREF room at ss_cold |
|---|---|---|---|---|
| W16/L0.75, IT 163.5 uA (drawn) | 1.25 uA | 4.08 / 3.95 ns | 4.00 / 3.98, 5.03 / 4.86, 3.87 / 3.86 ns | 41 mV |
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

Each attempt was run in a copy of the project with the changed cells and layout script, the core drawn and extracted, by `signoff sim signoff/channel.toml BENCH --corner CORNER --out FOLDER`. The drawn design's figures are those of the last full run (README).

| attempt | change | offset, 100 samples | OTA-A margin, ff_hot | settling, tt / ss_cold / ss_hot / ff_hot | other figures |
|---|---|---|---|---|---|
| drawn design | none | 2.48 uA | 52.8 deg | 7.05 / 7.40 / 7.32 / 8.84 ns | every row met |
| 1 | split W16/L1.0 with IT 143.5 uA and 6.7 uA into X, memory units 1.5 times | **1.95 uA** | 47.9 deg (OTA-B 48.0) | not run | loops missed at ff_hot |
| 2a | as 1, Cm lead resistor 5.0 um (from 3.8) | not run | 48.6 deg | not run | |
| 2b | as 1, lead resistor 6.2 um | not run | 48.8 deg | ss_cold 8.35, ss_hot 10.62, ff_hot 9.50 ns | settling missed at ss_hot |
| 2c | as 2b, Cm 15 % larger | not run | 54.4 deg | ss_cold 10.69, ss_hot 11.47, ff_hot 9.35 ns | settling missed |
| 2d | as 2b, Cm 25 % larger | not run | 55.2 deg (51.6 at ss_cold) | 9.16 / 11.74 / 12.35 / 9.10 ns | settling missed at both ss corners; HD3 -68.5, -68.8, -66.3, -66.8 dBc; linearity 0.297 uA at ss_hot; held error 0.71 uA at ss_hot; headroom 66.7 mV at ss_hot |
| 3a | as 2b, OTA-A and OTA-B bias at 24 uA (from 20) | not run | 51.1 deg | ss_hot 10.51 ns | headroom 8.3 mV at ss_hot |
| 3b | as 2b, OTA bias at 26 uA | not run | 53.2 deg | ss_hot 10.44 ns | headroom -24 mV at ss_hot |
| 3c | as 2b, every OTA-A and OTA-B width and the bias at 1.5 times, so that the currents grow at the same VDSAT | not run | not run | not run | the layout script draws a VDD to VSS short at these widths (LVS of `signoff run signoff/zvs_core.toml`) |

Two runs split attempt 2b's settling at ss_hot: the new split with the drawn core gives 9.38 ns, and the larger memory units with the drawn input stage give 10.17 ns. Both halves of the offset cut therefore slow the channel at ss_hot, where the memory loop is slowest, and the larger gate load also takes the memory-loop margin at ff_hot. More Cm restores the margin and slows the loop further, and more OTA current restores the margin but spends the OTA's headroom at ss_hot, because the bias cell alone cannot raise the current without raising every VDSAT.

Attempt 3c was therefore tried on the netlist rather than in the layout. In a copy of attempt 2b's extracted core, every OTA-A and OTA-B transistor was widened (drain and source areas with it) and the two OTA bias currents of the bias cell raised by the same factor, and the channel was run with that netlist as the core's schematic (`signoff sim signoff/channel.toml BENCH --corner CORNER --schematic`). The wiring capacitance is that of the narrower OTA, so these figures show what a redraw could buy and are not a drawn design.

| OTA widths and current | pair | OTA-A margin, ff_hot | settling, ss_hot | headroom, ss_hot | other figures |
|---|---|---|---|---|---|
| 1.5 times | 1.5 times | 49.5 deg | 9.81 ns | 65.5 mV | settling 9.09 ns at ss_cold |
| 2 times | 2 times | 46.1 deg | 10.79 ns | 65.9 mV | settling 9.68 and 8.82 ns at ss_cold and ff_hot |
| 1.5 times, Cm 8 % larger | 1.5 times | 50.0 deg | 10.36 ns | 65.5 mV | |
| 1.5 times | unchanged | 52.4 deg (50.4, 48.6 and 51.7 deg at tt, ss_cold and ss_hot) | 9.93 ns | 65.6 mV | settling 7.56, 9.12 and 8.41 ns at tt, ss_cold and ff_hot; HD3 -69.0, -69.7, -67.0 and -67.3 dBc; linearity 0.183, 0.214, 0.243 and 0.166 uA; droop 0.152 and 0.103 uA at ss_hot and ff_hot |

The last row keeps the pair at its present size, so that node A carries no more capacitance. It meets settling, HD3, linearity and droop at the four corners and the margin at ff_hot, but leaves 48.6 degrees at ss_cold, at an estimated 0.3 mA more supply current at tt (not simulated). Its other margins are thin too (9.93 ns against 10 ns at ss_hot), and the offset of its split and memory is that of attempt 1 (1.95 uA over 100 seeds), so it has not been taken into the product.

The offset row is not met by a design that keeps the other rows, and stays in signoff/pending with the drawn design's 2.475 uA. The step that remains is the redraw that attempt 3c points to, with the memory loop compensated again for ss_cold. In layout/zvs_core.tcl, widening the OTA tail, the PMOS load sources or the PMOS master diode (each alone, at 1.5 times) draws a short from VDD to VSS that LVS reports, while every other OTA device widens cleanly, so those rows of the OTA must be placed anew before the OTA can carry the current.

## Supply current

The channel takes 1.79 mA at tt, and up to 3.0 mA may be spent. None of it was spent at this step, because neither study found a use that the drawn core can take. More OTA bias from the bias cell alone buys memory-loop margin but costs the OTA's headroom at ss_hot (attempts 3a and 3b) and raises the noise estimate (model note, Noise), and the widths that would let the OTA carry more current at the same headroom need the redraw described above.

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
| 1 to 30 | 30 | -0.194 | 1.925 |
| 1 to 100 | 100 | -0.194 | 2.475 |
| 1 to 300 | 300 | -0.082 | 2.425 |
| 101 to 300 | 200 | -0.026 | 2.404 |

Over the 271 windows of 30 consecutive seeds, sigma ranges from 1.735 uA (seeds 270 to 299) to 3.174 uA (seeds 130 to 159).
<!-- end -->
