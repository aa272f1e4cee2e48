# Input stage and OTA-M

## Design

Each input pin is the common source of three equal pfet_01v8 split units (W16/L1.0) whose n-well is tied to the pin. A PMOS tail (W351/L4) sources IT = 143.5 uA into the pin, the sense mirror sinks ICM + iD/2, and the rest divides equally between the units. Two units (K) drain into an LVT NMOS diode and one unit (K') drains into node X of the memory, so the K' share is a third of the common-gate current. A copy of the tail at the same density (W16.4/L4) adds a fixed 6.7 uA into X, so the memory current is the K' share plus 6.7 uA. OTA-M holds both pins at VINREF by driving the split gates (GCP, GCN).

The 100 kOhm of the source model draws V_IN/100k, 11.8 to 14.4 uA at the pin levels, so the common-gate current at zero input is about 80 uA. The memory current is then 33.4 uA at zero input and spans 20.1 to 46.7 uA over ±80 uA at tt, as before the split was changed. The split's mismatch scales with the current that it carries at zero input, and the X sources let it carry 20 uA less (section Split at L 1.0 um with X sources).

The split units are standard-VT PMOS because pfet_01v8 has a threshold mismatch slope of 5.86 mV um against 10.89 mV um for pfet_01v8_lvt in the kit's continuous models (13.89 mV um in the discrete mismatch files). A pfet_01v8 unit needs 1.21 V of VSG at 33 uA (1.30 V at ss_cold), so the pin sits higher than before and the split gates sit close to ground. VINREF therefore tracks the split: the bias block makes it from the VSG of a split-unit replica at the same current density plus 0.13 V, which keeps the split gates between 0.08 and 0.15 V at every corner and the pin between 1.18 V (ff_hot) and 1.44 V (ss_cold).

The tail bias is an NMOS mirror from IBIAS (W16/L4, 1:1) into an about 1:8 PMOS reference with an LVT device stacked under it, which brings the reference VSD down towards the tail VSD. The mirror devices are long because the reference sees 0.35 V of VDS at ss_cold against 0.77 V across the diode. The reference carries 20 uA so that the 27 pF of tail gate slews within the start-up time.

OTA-M is a standard-VT NMOS pair (W32/L0.35, 200 uA tail) sensing the two pins. Each drain is loaded by a fixed PMOS source (88 uA), a PMOS source controlled by the common-mode feedback, and an 8.8 kOhm poly resistor to a centre-tap diode, which set a flat differential gain of 4.3 to 7.5. A standard-VT NMOS follower (W30/L0.25, about 88 uA) with a 1.4 kOhm poly pull-down moves each drain about 0.72 V down to the split gate. The follower is standard-VT because the pair keeps VDS = VGS_follower + VGS_pair - VSG_split, and only the larger threshold keeps the pair saturated at sf, where the NMOS devices are fast and the split is slow. A current-source pull-down would need more room than the 0.1 V at the gate, so the pull-down is a resistor.

The common-mode feedback compares INP and INN with VINREF in a 2 uA five-transistor amplifier whose output cmq drives the controlled loads, with 1.46 pF on cmq as a slow integrator. A second 1.46 pF capacitor runs from the pair's source node to cmq. The source node follows the input common mode, so this capacitor gives the common-mode loop a proportional path with a gain near one from 3 to 200 MHz. Without it the common mode of the pins recovers at the unboosted pole C_IN/gm of about 1 ns, and each side's K' current settles about 2 ns later than the difference.

| loop | path | sign |
|---|---|---|
| differential | a rising pin raises its pair drain current, lowers its drain and split gate, the split units draw more and the pin falls | negative |
| common mode, slow | a rising common mode raises cmq, the controlled loads give less current, both drains and gates fall | negative |
| common mode, fast | a rising common mode raises the pair's source node, which lifts cmq through the 1.46 pF capacitor | negative |

## Ports

`.subckt input_stage VDD VSS INP INN GCP GCN XP XN IBIAS`

| port | function | level at tt, zero input |
|---|---|---|
| VDD, VSS | supply and ground | 1.7 to 1.9 V |
| INP, INN | input pins, sources of the split units and drains of the tails | 1.333 V (1.18 to 1.44 V over the corners) |
| GCP, GCN | split gates, driven by ota_m | 0.126 V (0.08 to 0.15 V) |
| XP, XN | K' drains, current flows out of the pin into the memory, which holds them at VG | 33.4 uA, 20.1 to 46.7 uA at full scale |
| IBIAS | 20 uA into an NMOS diode | 0.74 V |

`.subckt ota_m VDD VSS INP INN GCP GCN VINREF IBIAS`

| port | function | level at tt, zero input |
|---|---|---|
| VDD, VSS | supply and ground | 1.7 to 1.9 V |
| INP, INN | sense inputs, gates only | 1.333 V |
| GCP, GCN | follower outputs to the split gates, GCP follows INP inverted | 0.126 V |
| VINREF | input common-mode reference, gates only | 1.335 V |
| IBIAS | 20 uA into an NMOS diode | 0.71 V |

The port lists are unchanged.

## Split device and its offset

The split units trade offset against settling, and the supply at ss_cold sets the exchange rate. In strong inversion a unit's current mismatch falls with its length, while Cgs/gm grows with the square of the length and VSG grows with it. At ss_cold the pin may rise only to 1.44 V before the tail loses its 50 mV, and the split gate must stay near 0.1 V for the follower, which leaves the units 1.30 V of VSG at 33 uA and about 1.35 V at 47 uA.

| unit (pfet_01v8) | output sigma per side, tt | K' settling per side, tt / worst corner | VINREF room at ss_cold (high side) |
|---|---|---|---|
| W16/L0.5 | 1.75 uA | 2.8 / 3.4 ns | 70 mV |
| W16/L0.75 (chosen) | 1.23 uA | 2.5 / 3.9 ns | 36 mV |
| W16/L1.0 | 0.95 uA | 4.4 / 5.9 ns | 5 mV |

The three rows use the same OTA-M. By extrapolation, the 0.5 uA budget per side would need units of about L = 1.9 um, with a Cgs/gm near 1.6 ns and VINREF about 0.1 V above the ss_cold window, so it cannot be met in this topology. L = 0.75 um is the knee: a longer unit buys little offset for much settling, and a shorter one loses offset for little speed. pfet_01v8_lvt at the same VSG runs at a larger overdrive and ends at about the same product of variance and Cgs/gm, and a split in nfet_01v8 needs a fold whose PMOS source current reaches the output three times over, so neither is better.

Offset is found in two ways. `input_offset` raises the threshold of each device in turn by 1 mV and scales the change of 3(K'_P - K'_N) by the device's sigma(VT) = slope/sqrt(W L), with the slopes of the simulated models (nfet_01v8 3.356, nfet_01v8_lvt 5.456, pfet_01v8 5.856, pfet_01v8_lvt 10.89 mV um). The same testbench run with `--seed 1` to `--seed 30` at tt splits each sample's offset into its split, tail and remaining parts. The figures are output-referred sigma per side, that is the differential sigma over sqrt(2).

| contributor | budget | tt | ss_cold | ss_hot | ff_hot | 30 seeds, tt |
|---|---|---|---|---|---|---|
| K' unit against the K units | 0.5 uA | 1.23 | 1.37 | 1.04 | 1.09 | 1.05 |
| tails | | 0.21 | 0.24 | 0.18 | 0.19 | 0.22 |
| OTA-M | | 0.014 | 0.033 | 0.014 | 0.011 | 0.012 |
| K load diodes | | 0.002 | 0.002 | 0.002 | 0.003 | |
| everything but the split | 0.3 uA | 0.21 | 0.24 | 0.18 | 0.19 | 0.22 |
| total | | 1.25 | 1.39 | 1.06 | 1.10 | 0.99 |

The 30 samples give a differential offset of 1.39 uA and a differential pin offset of 1.67 mV sigma. OTA-M reaches the output only through V_IN/100k and the tail's output conductance, so its offset costs little. The shared tail reference and the bias block cancel in the difference.

## Results

All figures are from the schematic with estimated wire loads and come from the block testbenches (`python3 scripts/block_run.py BENCH CORNER`). The testbenches contain both blocks, the bias block for VINREF, VG and the two 20 uA bias currents, the source model (ideal sink, 100 kOhm and 1 pF on each pin, 200 ps edges), and XP and XN held at the bias block's VG by controlled sources. Margins are VDS - VDSAT, the smallest over every transistor of both blocks at -80, 0 and +80 uA. Settling is timed from the start of the edge of a -80 to +80 uA step until each side's K' current stays within 0.1 % of its 26.6 uA step (0.027 uA), and the differential figure uses 0.1 % of the 53 uA difference.

| figure (testbench) | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | sf | fs |
|---|---|---|---|---|---|---|---|---|
| idd_input_ua (input_dc) | 346.8 | 338.6 | 347.3 | 355.0 | 346.6 | 350.8 | 346.7 | 347.2 |
| idd_otam_ua (input_dc) | 402.0 | 397.3 | 397.5 | 399.2 | 405.3 | 400.9 | 404.2 | 398.7 |
| vg_v (input_dc) | 0.520 | 0.556 | 0.606 | 0.491 | 0.419 | 0.653 | 0.520 | 0.521 |
| vinref_v (input_window) | 1.335 | 1.439 | 1.236 | 1.181 | 1.416 | 1.215 | 1.380 | 1.289 |
| window_low_v / window_high_v (input_window) | 1.255 / 1.550 | 1.340 / 1.475 | 1.155 / 1.415 | 1.135 / 1.605 | 1.340 / 1.640 | 1.140 / 1.415 | 1.355 / 1.545 | 1.195 / 1.550 |
| vgc_v, zero input / lowest (input_dc) | 0.126 / 0.094 | 0.132 / 0.102 | 0.144 / 0.106 | 0.115 / 0.081 | 0.106 / 0.077 | 0.151 / 0.114 | 0.128 / 0.096 | 0.123 / 0.091 |
| kprime_0_ua (input_dc) | 33.40 | 31.75 | 33.67 | 35.16 | 33.24 | 34.13 | 33.19 | 33.64 |
| kprime_m80_ua / kprime_p80_ua (input_dc) | 46.73 / 20.09 | 45.06 / 18.47 | 46.94 / 20.42 | 48.48 / 21.87 | 46.64 / 19.87 | 47.34 / 20.94 | 46.50 / 19.90 | 46.99 / 20.31 |
| kprime_gain, ideal 0.3333 (input_dc) | 0.3330 | 0.3323 | 0.3314 | 0.3326 | 0.3345 | 0.3301 | 0.3325 | 0.3335 |
| lin_out_ua (input_dc) | 0.004 | 0.005 | 0.005 | 0.005 | 0.003 | 0.005 | 0.005 | 0.004 |
| split_fs_ua (input_dc) | -0.13 | -0.14 | 0.07 | -0.11 | -0.35 | 0.30 | -0.07 | -0.20 |
| margin_min, V (input_dc) | 0.173 | 0.088 | 0.170 | 0.123 | 0.208 | 0.143 | 0.079 | 0.266 |
| tau_split_ns, Cgs/gm of a unit, worst of 20 to 47 uA (input_dc) | 0.256 | 0.242 | 0.288 | 0.272 | 0.232 | 0.280 | 0.258 | 0.254 |
| tau_in_ns (input_loops) | 0.203 | 0.177 | 0.257 | 0.331 | 0.187 | 0.231 | 0.231 | 0.191 |
| settle_kprime_ns, worse side (input_step) | 2.46 | 3.05 | 3.43 | 3.94 | 2.28 | 3.32 | 2.90 | 3.03 |
| settle_diff_ns (input_step) | 2.45 | 3.00 | 3.05 | 2.50 | 2.19 | 2.82 | 2.62 | 2.83 |
| pm_otam_deg (input_loops) | 83.4 | 74.9 | 84.3 | 95.9 | 84.8 | 81.8 | 86.8 | 80.2 |
| ugf_otam_hz (input_loops) | 316 M | 354 M | 248 M | 212 M | 348 M | 273 M | 291 M | 328 M |
| pm_otam_cm_deg (input_loops) | 121.9 | 114.8 | 117.7 | 118.0 | 123.6 | 118.2 | 118.9 | 117.7 |
| a_m_dc / a_m_500meg (input_loops) | 3.75 / 3.00 | 4.82 / 3.69 | 3.52 / 2.61 | 2.70 / 2.26 | 3.58 / 3.02 | 3.74 / 2.81 | 3.51 / 2.89 | 3.85 / 3.02 |
| startup_us (input_startup) | 1.39 | 1.57 | 1.43 | 1.36 | 1.48 | 1.65 | 1.45 | 1.40 |

The smallest margin belongs to the input tail at ss_cold and to the OTA-M pair at sf. tau_in is 1/(2 pi f) at the -3 dB frequency of the differential input impedance. Each phase margin is the worst over every frequency where the loop gain is within 1 dB of unity, because the common-mode loop gain stays near 0 dB from 3 to 200 MHz. The start-up figure is the time from the start of a 1 us supply ramp until both K' currents stay within 1 uA of their final value.

The two blocks take 749 uA at tt, within the 750 uA they are given (347 uA for the input stage and 402 uA for OTA-M, without the two 20 uA bias currents).

### OTA-M at twice the gain

The table above was made with 4.4 kOhm loads in OTA-M. The loads are now 8.8 kOhm (res_high_po_0p35, l = 7), which doubles the flat gain, because the model showed that the input stage's delay spreads over the share as much as the memory loop's and sets half of HD3 (model note). The pair, the follower and the currents are unchanged. The centre-tap diode's current now drops about 57 mV instead of 29 mV in each resistor, which the common-mode feedback takes up, and input_dc gives the same split gate levels and margins as before (smallest margin 76 mV at sf and 89 mV at ss_cold, against 79 and 88 mV). The rows that change are below (`python3 scripts/block_run.py BENCH CORNER`).

| figure (testbench) | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | sf | fs |
|---|---|---|---|---|---|---|---|---|
| a_m_dc (input_loops) | 5.93 | 7.54 | 5.58 | 4.31 | 5.74 | 5.83 | 5.38 | 6.18 |
| a_m_500meg (input_loops) | 3.68 | 4.44 | 3.06 | 2.83 | 3.87 | 3.31 | 3.57 | 3.68 |
| tau_in_ns (input_loops) | 0.136 | 0.124 | 0.172 | 0.195 | 0.122 | 0.158 | 0.152 | 0.129 |
| pm_otam_deg (input_loops) | 62.2 | 55.7 | 63.0 | 74.5 | 63.5 | 63.0 | 67.3 | 60.5 |
| ugf_otam_hz (input_loops) | 399 M | 427 M | 316 M | 300 M | 448 M | 343 M | 376 M | 408 M |
| pm_otam_cm_deg (input_loops) | 117.7 | 112.8 | 116.5 | 119.3 | 122.0 | 114.2 | 121.7 | 113.6 |
| settle_kprime_ns, worse side (input_step) | 4.08 | 4.00 | 5.03 | 3.87 | 3.60 | 4.70 | 3.41 | 4.08 |
| settle_diff_ns (input_step) | 3.95 | 3.98 | 4.86 | 3.86 | 3.47 | 4.54 | 3.37 | 4.02 |

The input pole is faster, but the loop crosses over higher with less margin, so the K' current rings and reaches 0.1 % later than before. The channel's settling row, which counts 0.32 uA at the output, is shorter at every corner all the same (README). In the whole channel OTA-M keeps 63.1, 55.9, 63.9 and 75.2 degrees at tt, ss_cold, ss_hot and ff_hot (loops, with the OTA-M break read as in the channel note).

### Split at L 1.0 um with X sources

The offset row (100 samples) needs the split's share below what L 0.75 um gives, and the study in the design note Offset chose units of L 1.0 um with a smaller common-gate current. The tail went from W400 to W351 (163.5 to 143.5 uA), and a W16.4/L4 copy of the tail bias on each side sources 6.7 uA into X, which is the K' share of the 20 uA that the split no longer carries. The memory current keeps its range, so the memory loop is as fast as before at the low end. The VINREF replica in the bias block follows the split at W12/L1.0 and 20 uA. The X sources add their own mismatch times three, which the tail line below includes.

| figure (testbench) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| output sigma per side: split / tails and X sources / total, uA (input_offset) | 0.836 / 0.237 / 0.869 | | | |
| settle_kprime_ns, worse side (input_step) | 4.13 | 4.44 | 4.66 | 5.66 |
| settle_diff_ns (input_step) | 3.53 | 3.57 | 4.33 | 3.39 |
| VINREF room below the top of the window, mV (input_window) | | 23.5 | | |
| tau_split_ns, Cgs/gm of a unit, worst of the share (input_dc) | 0.478 | | | |
| idd_input_ua (input_dc) | 320.9 | | | |

The figures come from `python3 scripts/block_run.py BENCH CORNER` on this revision. Against L 0.75 um at 163.5 uA the split's share falls from 1.23 to 0.84 uA per side, the difference settles as fast or faster, and each side's own K' current settles later at ff_hot (5.66 against 3.87 ns), because the common mode of the pins recovers more slowly at the lower current. VINREF keeps 23.5 mV of room at ss_cold (40.6 mV before). In the whole channel the step row is 7.41 to 9.18 ns (`make signoff`, README).

## Open points

- The split's share of the offset is 0.84 uA per side at tt with L 1.0 um units and the X sources, within the 0.9 uA of the review and above the first plan's 0.5 uA.
- In the whole channel, where X is the memory's node rather than an ideal source, the step run records the K' difference settling to 0.1 % in 3.97, 3.66, 5.23 and 4.69 ns at tt, ss_cold, ss_hot and ff_hot with the L 1.0 um split and the present core (kprime_settling_ns of the clean-clone CI run, worse of the rising and the falling step), against the budget of 2.5 ns; the channel's settling row is met all the same (6.48 to 8.57 ns at the four corners).
- K' settles to 0.1 % in 2.5 ns only at tt and ss_cold_hv. The worst side takes 3.9 ns at ff_hot, where the loop gain of OTA-M falls to 2.7 with the low poly corner, and 3.4 ns at ss_hot. The difference settles within 2.2 to 3.1 ns. With an ideal wideband OTA-M the same split settles in 4.2, 2.9 and 2.1 ns at gains of 3, 6 and 12, so more speed needs more OTA-M gain at an unchanged bandwidth.
- The K' share at zero input moves from 31.8 uA (ss_cold) to 35.2 uA (ff_hot), so the full-scale range is 18.5 to 45.1 uA at ss_cold and 21.9 to 48.5 uA at ff_hot. IT varies by ±2.5 % over the corners and V_IN/100k by ±1.3 uA.
- With the L 1.0 um split the smallest input-stage and OTA-M margin at the crossing sf is 47 mV (input_dc of `make crossings`, 76 mV before); no row judges it.
- VINREF keeps 23.5 mV below the top of the window at ss_cold with the L 1.0 um split (36 mV with L 0.75 um) and 25 mV above its bottom at sf (not rerun with the new split).
- The pins now sit at 1.18 to 1.44 V instead of 1.15 V, which the sense mirror must allow.
- The K load diode sits 0.1 V below VG at ss_hot. The split error this causes is common to both sides.
- The n-well of each side's split units is represented by 40 fF on the pin until it is drawn.
- The offset and settling figures use the simulated models, whose pfet_01v8_lvt slope (10.89 mV um) differs from the discrete mismatch files.

## Design issues met

| failure | cause | fix |
|---|---|---|
| Tails at 138 uA instead of 163 uA at ss_cold | The NMOS mirror from IBIAS saw 0.35 V of VDS against 0.8 V across its diode with L = 1 um | Mirror devices W16/L4, reference branch at 20 uA |
| Tail gates settled 3.5 us after the supply ramp | 27 pF of tail gate slewed by a 10 uA reference | Reference raised to 20 uA, 1.4 to 1.7 us at every corner |
| CMFB output pair in triode at ss_cold (cmq 0.70 V, its sources at 0.67 V) | The controlled LVT loads needed 1.0 V of VSG for 35 uA | Fixed loads W23 carry more, controlled loads W16, cmq at 0.82 V |
| A common-mode tail of 0.03 uA on each K' current for 15 ns, per-side settling 7.3 ns | The CMFB integrator (19 MHz) stored the common-mode excursion of the step and released it slowly | Integrator slowed to about 3 MHz (2 uA tail, 1.46 pF) |
| Per-side settling 4.7 ns with the difference settled at 2.9 ns | The common mode of the pins recovered at the unboosted pole C_IN/gm of about 1 ns | 1.46 pF from the pair's source node to cmq, 2.5 ns at tt |
| A common-mode path through the tail gate (source node coupled to the tail gate) rang and slowed the difference to 3.6 ns | The tail's transconductance acted on the differential transient as well | Not used; the path goes into the controlled loads instead |
| OTA-M bandwidth 405 MHz after the split moved to pfet_01v8 | Gate of a W60/L0.5 follower and the pair and load drains on the gain node | Followers W30/L0.25, pair W32/L0.35, fixed loads L = 0.5 um, 550 to 780 MHz |
| Pair out of saturation at sf with LVT followers, estimated from single-device runs | VDS of the pair is VGS_follower + VGS_pair - VSG_split, and the LVT follower gives away about 0.12 V | Standard-VT followers |
| The window testbench reported only the last input level | A vector created after an analysis lives in that analysis's plot, and the next sweep reads the old one | Every accumulated vector is created before the first analysis |
| An offset part of 0.45 uA per side that no device explained | The kit's PMOS reports positive drain current, so the tail difference had the wrong sign | Sign corrected; the remainder is 0.012 uA |
