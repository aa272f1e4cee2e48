# Channel and bias

## Design

The channel top (`cells/channel.sp`) wires the blocks as the architecture describes. `channel_core` holds every block and brings out both ends of each loop that a testbench must break (OTA-M outputs to the common-gate gates, OTA-A/B outputs to G and to the Cm plates) and the reference inputs of OTA-A and OTA-B. `channel` joins each pair, so the product netlist has no probe element in it.

The bias block takes the 20 uA bench reference into a cascoded NMOS diode and mirrors it through a cascoded LVT PMOS reference to five outputs, one per block: 20 uA, and 40 uA for OTA-A and OTA-B. The cascode biases come from quarter-size diodes fed by a plain mirror off IREF, so the tree starts without a start-up circuit.

VG is 20 uA into 26 kOhm of res_high_po, 0.520 V at tt. The poly reference rises with temperature and with the high resistor corner, so VG is 0.556 V at ss_cold, inside the 0.575 V that the switch overdrive allows, and 0.491 V at ff_hot. The resistor corners of the crossings move it furthest (0.419 V at ss_cold_hv, 0.653 V at ff_hot_lv).

VINREF follows what the input stage needs. A 20 uA unit drives a pfet_01v8 replica of a split unit, scaled to the split's current density and with its n-well on its source, whose gate and drain sit on 6.4 kOhm of res_high_po. VINREF is therefore the split's VSG plus 0.13 V, and the split gates sit near 0.13 V at every corner. The source of that branch has no cascode, which would have no room at 1.44 V and 1.7 V.

VGX is a two-stage buffer of VG (`vgx_buffer`, a subcircuit of its own in bias.sp so that its loop can be broken in a testbench). Six 20 uA PMOS units source 120 uA and an NMOS common-source stage sinks the rest, so the buffer sources and sinks 100 uA with the sink still conducting. Its Miller capacitor is 0.13 pF with a nulling resistor.

| figure (testbench) | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | sf | fs |
|---|---|---|---|---|---|---|---|---|
| vg_v (bias_op) | 0.520 | 0.556 | 0.606 | 0.491 | 0.419 | 0.653 | 0.520 | 0.521 |
| vinref_v (bias_op) | 1.335 | 1.439 | 1.236 | 1.181 | 1.416 | 1.215 | 1.380 | 1.289 |
| input stage window for VINREF, V (input_window) | 1.255 to 1.550 | 1.340 to 1.475 | 1.155 to 1.415 | 1.135 to 1.605 | 1.340 to 1.640 | 1.140 to 1.415 | 1.355 to 1.545 | 1.195 to 1.550 |
| VGX - VG with balanced RX loads, mV (bias_op) | 1.3 | 1.0 | 1.6 | 3.2 | 1.0 | 2.1 | 1.3 | 1.9 |
| VGX - VG sourcing / sinking 100 uA, mV (bias_loops) | -1.7 / 3.3 | -1.1 / 2.3 | -2.4 / 4.3 | -3.5 / 10.0 | -1.1 / 2.4 | -2.7 / 5.7 | -1.4 / 2.9 | -2.5 / 5.8 |
| pm_vgx_deg, worst of three load cases (bias_loops) | 70.9 | 74.8 | 71.8 | 67.6 | 68.1 | 73.2 | 71.0 | 71.5 |
| smallest 20 uA / largest 40 uA bias output, uA (bias_op) | 20.03 / 40.26 | 19.97 / 40.31 | 20.03 / 40.33 | 20.24 / 40.56 | 20.02 / 40.38 | 20.21 / 40.52 | 20.01 / 40.31 | 20.06 / 40.24 |
| supply current, uA (bias_op) | 403 | 403 | 398 | 405 | 408 | 401 | 403 | 402 |

bias_op loads VGX with two 1.2 kOhm RX loads to nodes 50 mV above and below VG, and its supply current includes the 140 uA that the five outputs deliver (20 uA each, and 40 uA each for OTA-A and OTA-B). bias_loops breaks the buffer's loop between its output and its feedback gate with a series voltage source and a shunt current source and loads the output with two 1.2 kOhm RX loads, each to an 80 fF X node that carries a DC current of 50 uA: one sourcing and one sinking, then both sourcing, then both sinking. The margin is lowest when the loads draw 100 uA.

The bias block draws 403 uA at tt with its outputs, 20 uA of it for the sixth source unit of the VGX buffer. With five units the sink starved when the loads drew 100 uA, and the margin fell to 42 degrees.

## X in hold

During phi2, Mt joins X through RX to VGX, but MM keeps drawing the share it sampled, so RX carries only the difference between the present K' share and the held one. With the 1.875 MHz tone that difference is a few microamperes, and X ends every hold window within 6.2 mV of VG at the four corners. The x_hold row therefore does not read a level in hold. It reads the two switch edges that fall inside its window, which opens 1 ns after phi1 falls, while phi2 rises about 0.9 to 1.1 ns after it (phase gap row, kit cells from their plain netlists; drawn cells are slower). Ms opening at the fall of phi1 pulls X down, and X is still recovering when the window opens (the low, at 1.02 ns at ss_hot). Mt closing at the rise of phi2 draws its channel charge from X and from VGX, which lifts X to 42 to 51 mV above VG about 0.2 ns later (the peak, at 1.28 ns at ss_hot). Both Mt switches kick VGX together by 14 to 30 mV. X settles within about 1 ns.

The testbench channel_hold runs the hd3 stimulus on the whole channel at the channel's tolerance and reads X and VGX in the same 64 windows as the row (`python3 scripts/block_run.py channel_hold CORNER --layout`). Its x_hold is 0.3 to 0.8 mV below the row's figure.

| figure, mV (channel_hold, drawn core) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| x_hold | 53.2 | 44.5 | 56.1 | 51.4 |
| peak of X - VG | 46.4 | 41.9 | 41.7 | 51.0 |
| low of X - VG | -7.3 | -2.6 | -14.5 | -0.4 |
| largest X - VG at the end of a window | 4.4 | 4.5 | 5.9 | 6.2 |
| peak of VGX - VG | 22.4 | 13.9 | 17.3 | 30.4 |

Three changes were tried to bring x_hold under 50 mV at the four corners. The variants ran with `--cells` pointed at a copy of cells/ holding the change, with the drawn core (`--layout`) where only bias.sp changed and with the schematic core where zvs_core.sp changed. The first row is the hd3 row itself (`signoff sim signoff/channel.toml hd3 --corner CORNER`), and the schematic core's own reference is given beside its variants. Blank cells were not run.

| attempt | core | tt | ss_cold | ss_hot | ff_hot | taken |
|---|---|---|---|---|---|---|
| none (hd3 row) | drawn | 53.6 | 44.8 | 56.4 | 52.2 | |
| 1: VGX buffer fed from a tap 2 kOhm down the VG string | drawn | 80.5 | | 81.9 | | no |
| 2: none, schematic reference | schematic | | | 70.9 | | |
| 2a: RX halved (two in parallel) | schematic | | | 70.4 | | no |
| 2b: Mt at W6 | schematic | | | 97.6 | | no |
| 2c: Mt at W1.5 and RX halved | schematic | | | 53.4 | | no |
| 2c with attempt 3 | schematic | | | 52.9 | | no |
| 3: 2 pF MIM on the VGX buffer output, Miller capacitor 0.4 pF | drawn | 47.8 | 42.9 | 52.6 | 36.9 | no |

Attempt 1 sets VGX below VG by the drop that the mean share (33.3 uA) would leave across 1.2 kOhm. xrg is split into a 2 kOhm top piece (l=1.04) and the rest (l=10.05), and the buffer follows the tap, so VGX sits 37 mV below VG at tt and 42 mV at ss_hot (`python3 scripts/block_run.py bias_op CORNER --cells COPY`) and VG is unchanged. Because the held current flows in MM and not in RX, X settles to VGX, 42 to 48 mV below VG at the end of each window, and the Mt kick still lifts it to 34 to 38 mV above VG. Mr's gate follows VGX through xq6, so Mr's resistance rises, and the droop of the core alone over 64 held periods falls from 0.105 to 0.075 uA at ss_hot and from 0.243 to 0.152 uA at ff_hot (core_hold with a copy of core_common.sp whose VGX source sits 40 mV below vg_ref, `python3 scripts/block_run.py COPY/core_hold.sp CORNER --layout`). droop and droop_offset of the channel were not run.

Attempt 2 changes the hold switch and RX on the schematic core at ss_hot, the worst corner. The schematic core, without the drawn wiring, reads 70.9 mV there. The kick scales with the width of Mt and hardly with RX: halving RX leaves the peak at 59 mV against 61 mV, and Mt at W6 raises it to 93 mV. Mt at half width with RX halved, which keeps Mt and RX at about the present resistance, cuts the peak to 39 mV, but the low at the start of the window (-14 mV) stays, and x_hold is 53.4 mV. The core is drawn, so none of these can be taken in this revision.

Attempt 3 makes VGX stiff against the Mt kick. A 2 pF MIM capacitor on the buffer output cuts the VGX kick to 3.7 to 8.2 mV, but with the 0.13 pF Miller capacitor the buffer's margin falls to 35 degrees at ff_hot (`python3 scripts/block_run.py bias_loops ff_hot --cells COPY`), and 300 or 600 Ohm in series with the 2 pF gives only 39 and 42 degrees there. A 0.4 pF Miller capacitor brings it back to 62.4, 65.3, 61.6 and 60.8 degrees at tt, ss_cold, ss_hot and ff_hot, against 70.9, 74.8, 71.8 and 67.6 degrees without the change. The peak of X falls by less than the VGX kick (38.0 against 41.7 mV at ss_hot), because most of it is charge that Mt draws from X itself. x_hold is met at tt, ss_cold and ff_hot and missed at ss_hot, where the low at the start of the window alone takes 14.6 mV. The hd3 row with this bias.sp gives 52.9 mV and -70.6 dBc at ss_hot (`signoff sim signoff/channel.toml hd3 --corner ss_hot`). The change was not taken, since it does not meet the row at every corner, and with it the remaining checks were not run.

No change to the bias block meets x_hold at ss_hot. What remains there is the Ms edge, which X has not recovered from when the window opens, and the part of the Mt kick that X takes from its own capacitance. Both belong to the drawn core and the phase generator (a slower phi2 rise, or a dummy on X driven against Mt), or to the window of the row, which would read the hold level if it opened after Mt has settled. None of these was tried.

With the offset changes (design note Offset) x_hold reads 46.7, 37.3, 48.3 and 47.2 mV at tt, ss_cold, ss_hot and ff_hot (`make signoff`), so the stretch row is met at every corner. The memory units are larger and the X sources add drain capacitance on X, which was not separated from the other changes.

## Loop gains

The loops testbench measures every loop of the channel by Middlebrook's double injection at the breaks that `channel_core` brings out (core note, ports). At each break one ac analysis excites a series voltage source from the loaded end to the driving end, and a second one a current source into the driving end. The deck writes the two voltages of the first run and the series current of the second to a file per break and condition in the run folder, and `python3 -m zvs.post loops` forms T = (Tv Ti - 1)/(Tv + Ti + 2) and its margin (`zvs.loops`). The OTA-M break drives both sides with 0.5 and is read as the difference or the sum of the sides, so one unit of voltage and of current is injected in each mode.

The margin is 180 degrees plus the phase of T where |T| last falls through one, wrapped into (-180, 180]. The Cm loops while sampling start near -60 dB and rise through one, and where a gain starts below one the margin at the rising crossing is 180 degrees less the magnitude of the wrapped phase. The smaller of the two margins is kept. A loop that never falls through one fails the run. Each figure is the worst of its breaks while sampling and holding at both ends of the share (input at -80 and +80 uA). OTA-M is measured at zero input while sampling.

| figure | breaks |
|---|---|
| pm_otam_deg, pm_otam_cm_deg | OTA-M outputs to the common-gate gates, differential and common mode |
| pm_ota_a_deg, pm_ota_b_deg | G (sampling) and the Cm plate (both phases) of each side |
| pm_ota_a_cm_deg, pm_ota_b_cm_deg | common-mode sense node of OTA-A and OTA-B |
| pm_regulator_p_deg, pm_regulator_n_deg | Y regulator outputs |
| pm_vgx_deg | VGX buffer output |

When the arithmetic moved from the deck to Python, both versions were run at tt and ff_hot (`signoff sim signoff/channel.toml loops --corner tt,ff_hot`). The 32 margins of single breaks of the core and the seven figures formed from them agree to the six printed digits. The exceptions are values that lie on a rounding boundary (pm_ota_b_cm_deg at ff_hot, 86.37555, printed 86.3756 before and 86.3755 after), a difference under 1e-5 degrees from the eleven digits of the written responses. The OTA-M figures changed, because the earlier deck read the OTA-M break wrongly (design failures):

| figure | tt, before | tt, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|
| pm_otam_deg | 68.0416 | 63.1267 | 80.031 | 75.2158 |
| pm_otam_cm_deg | 129.612 | 122.81 | 150.959 | 144.378 |

Applied to the same responses with the earlier weighting, `zvs.loops` gives the earlier 68.0416, 129.612, 80.031 and 150.959. At ss_cold and ss_hot pm_otam_deg is 55.9 and 63.9 degrees and pm_otam_cm_deg 115.9 and 120.1 degrees (`signoff sim signoff/channel.toml loops --corner ss_cold,ss_hot`).

## Offset

The offset row is the sigma of the held differential output at zero input over 100 fixed-seed mismatch samples at tt (`signoff run signoff/channel.toml`, row offset). The project's row offset_ff_cold holds the same figure to the same limit over the same seeds at ff, 1.9 V, -40 C on the low passives, the crossing where the offset is largest (design note Offset). Until the specification raised it to 100, the row took 30 samples, and every figure in the history below but the last five is a sigma over seeds 1 to 30.

| revision | split units | memory units | offset sigma, 30 samples |
|---|---|---|---|
| first cut, schematic | pfet_01v8_lvt W15/L0.75 | nfet_01v8 W16/L1 | 3.33 uA |
| corner closing, an earlier revision of the drawn core | pfet_01v8 W16/L0.75 | nfet_01v8 W5.6/L0.5, each with 3.1 kOhm of source degeneration | 2.73 uA |
| drawn core closed at the corners, extracted | as above | as above | 1.92 uA |
| OTA-M at twice the gain, extracted core (clean-clone CI run, `.ci/run`) | as above | as above | 1.93 uA |
| as above, 100 samples (`make signoff`) | as above | as above | 2.475 uA (2.425 over 300, `make offset-stats`) |
| offset changes, extracted core, 100 samples (`make signoff`) | pfet_01v8 W16/L1.0 at 80 uA of common-gate current, 6.7 uA into each X | nfet_01v8 W6.9/L0.61, OTA-A and OTA-B at 1.5 times | 1.870 uA (1.922 over 300, `make offset-stats`) |
| memory units on 4.4 kOhm, LVT cascode bias, extracted core, 100 samples (clean-clone `.ci/run`) | as above | nfet_01v8 W8.3/L0.61 on 4.4 kOhm | 1.506 uA (1.612 over 300, `make offset-stats`), 1.742 uA at ff, 1.9 V, -40 C |
| regulators' series resistors, extracted core, 100 samples (clean-clone `.ci/run`) | as above | as above | 1.697 uA (1.740 over 300, `make offset-stats`), 1.969 uA at ff, 1.9 V, -40 C; the same seeds drew anew with the new extraction (offset note) |
| OTA-A and OTA-B at 4/3 of their width and current, lead resistor 2.6 um, extracted core, 100 samples (`signoff sim signoff/channel.toml offset`) | as above | as above, OTA-A and OTA-B at twice the corner closing's current | 1.589 uA (1.666 over 300, `make offset-stats`), 1.844 uA at ff, 1.9 V, -40 C; the seeds drew anew again (offset note) |

Between the fourth and the fifth row the core changed in its controlled sinks, sense capacitors, Cm and regulator mirrors (layout note), and the offset deck was shortened from 300 to 180 ns with the channel's reltol raised from 1e-4 to 1e-3. Three samples rerun with the old deck and tolerance (seeds 11, 13 and 21) moved by at most 0.005 uA, so the deck is not the cause; which size change is, was not isolated. Over 30 samples the row was met, but such a sigma carries a standard error of about 13 %, and the margin of 4 % lay inside the sampling uncertainty. Over 100 samples the standard error is about 7 %.

The contributors of the design before the offset changes, as output-referred differential sigma at tt (the design note Offset gives them after the changes):

| contributor | testbench | sigma, uA |
|---|---|---|
| K' unit against the K units, both sides | input_offset, threshold sensitivities (input note, 1.23 uA per side) | 1.74 |
| tails and OTA-M, both sides | input_offset, as above | 0.30 |
| MM, both sides | core_contrib, threshold sensitivities | 1.35 |
| MO, both sides | core_contrib | 0.78 |
| OTA-A and OTA-B | core_contrib | 0.05 |
| Y regulators | core_contrib | 0.11 |
| switches, Mr and its bias | core_contrib | under 0.01 |
| core, all transistors | core_contrib | 1.57 |
| core with its poly resistors | core_mismatch, seeds 1 to 30 | 1.66 |
| input stage and OTA-M | input_offset, seeds 1 to 30 | 1.39 |

The sum of squares of the two seed runs gives 2.17 uA and that of the sensitivities 2.36 uA, both somewhat above the 1.92 uA that the channel gave over 30 samples. core_contrib runs the schematic core while sampling, with the shares equal at 33.3 uA, and at ss_cold, ss_hot and ff_hot it gives 1.57, 1.31 and 1.53 uA for the core. The split and MM dominate. Units of twice the area were tried on the core alone: they cut the core's share from 1.66 to 1.12 uA but lowered the memory-loop margin at ff_hot to 46.8 degrees on the schematic, so they were not taken. A longer split (L1.0, 0.95 uA per side) costs 5.9 ns of K' settling at the worst corner (input note), which the settling row cannot carry.

core_contrib and input_offset raise each threshold by 1 mV in turn and write the output with the device's W and L, and `zvs.sensitivity` scales each change by the device's sigma(VT) and sums the groups (`python3 scripts/block_run.py core_contrib tt`). When the sums moved from the decks to Python, both versions gave the same figures at tt to the six printed digits, except core_mo_ua (0.781118 before, 0.781121 after) and sigma_other_ua (0.212131 before, 0.21213 after). The decks carried their running sums as six-digit text, and rounding the new run's outputs in the same way gives the earlier 0.781118.

## CI time

CI runs `make test`, `make layout` and `signoff run` on both configurations (.ci/run). On a clean clone with an empty HOME, on an 8-core host, the whole of `.ci/run` took 946 s on the revision of the circuit change at the crossed passives: the channel's spec check 751 s and its three planted faults 166 s, and the drawn core's configuration about 20 s. The datasheet and the README results were made from that run's build/signoff/channel.

The table gives the time of each testbench run at each corner in that CI run, read from the times at which signoff wrote each run's deck and its last file in build/signoff/channel/spec. Every run is one ngspice process on one thread, and signoff ran up to eight of them side by side on the 8 cores, so these times are close to CPU time. The host of this run was faster than that of the run before it: the same start-up testbench took 167 to 176 s against 417 to 465 s there, and the faults 166 s against 492 s.

| testbench | tt | ss_cold | ss_hot | ff_hot | other | sum, s |
|---|---|---|---|---|---|---|
| offset, 100 samples at tt and 100 at ff_hot, -40 C | 11 to 14 s a sample | | | | 11 to 14 s a sample | 2410 |
| startup | 176 | 167 | 174 | 172 | | 690 |
| hd3 | 121 | 122 | 113 | 119 | | 476 |
| ramp | 123 | 127 | 109 | 117 | | 475 |
| loops | 82 | 62 | 79 | 61 | 43 (ff_hot, 1.7 V) | 328 |
| step | 58 | 57 | 49 | 58 | 52 (tt, 1.7 V, 125 C), 54 (ff_hot, 1.7 V) | 328 |
| model (with the transistor hd3 at tt) | 171 | 55 | 48 | 43 | | 317 |
| droop_offset | | | 147 | 150 | | 296 |
| function | 37 | 36 | 33 | 33 | | 140 |
| headroom | 32 | 30 | 36 | 30 | | 129 |
| droop | | | 51 | 53 | | 104 |
| flow (no corners) | 96 | | | | | 96 |
| bias | 13 | 13 | 11 | 12 | | 49 |
| supply | 25 | | | | | 25 |
| logic (no corners) | 0 | | | | | 0 |
| all | | | | | | 5863 |

The two offset rows' 200 samples are 41 % of the total. On a 2-core host as fast as this one the testbenches alone would take about 49 minutes, and about 2.2 hours on the host of the run before (15744 s there); either is over the 30 minutes that CI aims at. On 8 cores the whole run took 16 minutes here.

## Open points

- VINREF keeps only 36 mV below the top of the input stage's window at ss_cold and 25 mV above its bottom at sf. A reference whose offset grew with VDD - VSG would centre it.
- VG follows the poly corner, so the crossings put it at 0.419 V (ss_cold_hv) and 0.653 V (ff_hot_lv). The core's testbenches take these values at the crossings, and the drawn core works there (core note, crossings), with two headroom figures under 50 mV.
- VGX moves 10 mV from VG at ff_hot when the loads push 100 uA into it.
- X swings up to 48.3 mV within a hold phase with the 1.875 MHz tone (ss_hot, stretch row x_hold, 50 mV; hd3 of `make signoff`). The swing is the Ms and Mt switching at the start of the row's window, not the level of X in hold, and it was over 50 mV before the offset changes (X in hold, above).

## Design failures

| failure | cause | fix |
|---|---|---|
| Every bias output at zero | The NMOS cascode bias was fed from the PMOS side and the PMOS reference from the cascoded NMOS side, so the all-off state was stable | The vbpc branch is a plain mirror off IREF, and vbnc is mirrored from the vbpc diode |
| VGX at the supply rail | The pair inputs of the VGX buffer were swapped, so the loop was positive | VGX goes to the diode side of the first-stage mirror |
| PMOS mirror outputs at 18 uA and VG at 0.2 V | pfet_01v8 at W/L of 4 needs about 1.4 V of VSG at 20 uA, so the mirror devices sat in triode | The bias PMOS devices are pfet_01v8_lvt of W/L 10 |
| Output common mode 92.6 uA instead of 100 uA in the first channel run | The bias outputs gave 19.2 uA, because the reference diode sat at a different VDS from the mirror outputs, and the input stage tails scale with it | The reference diode is cascoded like the outputs, which gives 20.0 uA |
| VINREF from poly alone rose from 1.10 V (ff_hot) to 1.31 V (ss_hot) | res_high_po has a temperature coefficient near +0.6 mV/K at this level and moves with process | Poly stacked on an LVT diode, which cancels most of the temperature term. The process spread is still open |
| VINREF from poly on an LVT diode spread from 1.05 V to 1.25 V, outside the input stage's 1.10 to 1.18 V | The poly and the LVT diode move the same way with process, while the input stage needs its split VSG plus a small gate level | VINREF is the VSG of a pfet_01v8 split replica plus 0.13 V of poly drop, and it sits inside the window at every corner and crossing |
| VINREF source in triode at ss_cold | The cascoded source left 0.1 V across its cascode with VINREF at 1.39 V and VDD at 1.7 V | No cascode on that branch |
| VGX buffer margin 42 to 47 degrees when the loads draw 100 uA | The five source units left the NMOS sink almost no current, so its transconductance, and with it the second pole, collapsed | A sixth source unit, 68 to 75 degrees |
| Held error 5.1 uA in the first function run at tt | The memory loop had not settled when phi1 fell (see the memory note), and X swung by about 140 mV in hold when the next input level arrived. The swing reaches G through the drain-gate capacitance of MM, and G is an integrator output that keeps the charge | Cm went to 0.44 pF in the memory, and RX to 0.8 kOhm with Mt at W3, so X swings about 35 mV. The error fell to 1.64 and then to 0.86 uA |
| Start-up testbench still running after 14 minutes | The copy started with its state nodes above an unpowered rail forward-biased junctions everywhere, and a print step of 50 ps also limits ngspice's largest time step | The copy started high gets its supply from the first instant, and the testbench uses 0.2 ns and 2.5 us, since its figure is read in microseconds; later 0.5 ns, which gave the same figure at tt (0.46568 us) in 397 s instead of 490 s |
| The loops testbench measured only half its loops | A control block does not expand `{vdd}`, and ngspice has no two-argument `min` | The supply is read from the operating point into a variable, and the worst margin is taken with `if` |
| OTA-M margins in loops 5 to 7 degrees high (68.0 against 63.1 degrees at tt) | The deck injected 0.5 into each side of the OTA-M break and took half of each series current, so the injected current entered Ti at twice the scale of the series current and Ti came out near twice its value | Each mode is read as the difference or sum of the sides, one unit injected, as input_loops does (62.2 degrees at tt on the schematic, input note). Tv and the single-ended breaks were not affected |
| Start-up run with every state node and reference at VDD never finished | With VG, VGX and VINREF started at VDD together with G, the Cm plates and A, and `uic`, every node not listed started at 0 V, and ngspice's time step collapsed within the first 40 ns | The testbench drops `uic`: the operating point holds the listed nodes at VDD and finds the others consistent with them, and the copy started high now runs at every corner with the references at VDD too |
| Start-up run at ss_hot stops at 2 ps, and with the drawn core the runs at tt and ff_hot did not finish in 30 minutes (at tt the copy started high was stuck near 2.5 ps) | The copy started high began from an inconsistent state under `uic` | As above |
| The second polarity of the droop_offset testbench ran with the controller idle | The Icarus run behind d_cosim cannot be reused after `reset` in the same ngspice process | Both polarities run as two copies of the channel under one controller in one transient |
| droop_offset is 3.0 uA at tt and 29 uA at ff_hot with opposite three-sigma OTA offsets (13.2 mV) | Mr carries the OTA offset divided by about 40 MOhm, about 0.33 nA on each A, above the 0.2 nA leakage budget; at ff_hot the channel already fails without offsets because of VG | Mr raised to 135 to 460 MOhm in the new core, the folded OTAs and the new VG (core note); the applied offset is now 12.5 mV from the core's own mismatch run |
| A CI run on the extracted core estimated at about an hour, and a start-up run stopped by the 30-minute time-out | The extracted core has a transistor per finger (218 against 80), which made each channel run about three times slower, and the decks limited the time step to their 50 ps print step | The long decks set a 200 ps largest step (50 ps for step), and the channel configuration uses ngspice's default reltol of 1e-3, with the figures compared against 1e-4 in the layout note |
