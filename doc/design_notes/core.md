# Zero-voltage core

## Design

`zvs_core` is one leaf cell holding both memory sides of the channel: OTA-A and OTA-B, the sampling switches Ms with their dummies, the hold switches Mt with RX, the feedback resistors Mr, the hold capacitors Cm, the memory device MM and the three output units MO of each side, and the two Y regulators. It is the block that is drawn.

During phi1 the LVT switch Ms joins X to A, the in-phase input of the OTA. The in-phase output drives the memory gate G, and the opposite output drives Cm back to A through a 1.75 kOhm poly lead resistor (Rz). The memory loop forces the MM current to equal the K' share with X and A at VG, and the hold loop holds A as a virtual ground in both phases, so the charge on Cm fixes G once Ms opens. A half-size dummy switch on A, driven by phi2, takes back the charge that Ms leaves. Mr, an NMOS in subthreshold biased by a 1000:1 replica at about 25 nA, gives A its DC path to VG (135 to 460 MOhm over the corners). During phi2, Mt connects X through RX to VGX. MO is three MM units on G, and the regulator holds each Y at VG through the gate of the output cascode in the test mux. Each regulator compares Y, shifted up by an LVT PMOS follower, with VG shifted alike, in a 10 uA LVT NMOS pair with an LVT PMOS mirror load. Its output carries 0.2 pF (MIM) in series with 6 kOhm (res_high_po_0p35): the capacitor sets the dominant pole, and the resistor a zero near 130 MHz that lets the regulator return Y to VG within the sample phase after a full-scale step (section Settling of both step directions).

Each OTA is a folded cascode. The LVT PMOS pair (W32/L0.35, n-well at VDD) takes 400 uA and folds into NMOS sinks, and 80 uA per side flows up through NMOS and PMOS cascodes to the outputs. Every OTA device but the pair and the PMOS cascode bias is twice as wide as at the corner closing and carries twice the current from a 40 uA bias, so every VDSAT stays where it was while the hold loop, the memory loop's second pole, is faster: 1.5 times for the larger memory units (design note Offset), and 4/3 of that for the memory loop's damping on the low passives (section Settling at the crossed passives). The pair kept its size, because its gate capacitance sits on A. The folded output range does not depend on VG, which was the fault of the telescopic OTA of the first cut at ff_hot. The PMOS cascode gate comes from an LVT diode like the cascodes (W0.84/L0.5 at 15 uA, about seven times their current density, kept at that width and current when the rest went to 40 uA, because W1.12 falls in another width bin and took 5 mV from the load sources at ss_cold), so the load sources keep 60 to 130 mV over VDSAT at every corner and crossing and the cascodes take the rest of the supply. G sits highest at the top of the share, and the G-side cascode (xa_3) is the device that this room protects.

The common mode of the OTA outputs is sensed by two 100 kOhm poly resistors, each bypassed by a 4 x 6.25 um MIM capacitor, and the sense node drives the gates of the controlled half of the sinks directly. There is no error amplifier, so the common-mode loop crosses over at 300 to 450 MHz, above the memory loop. The output common mode is the VGS of the controlled sinks at 105 uA, which sits in the middle of the range of G at every corner.

Each memory unit (nfet_01v8 W8.3/L0.61) has its own 4.4 kOhm source resistor (res_high_po_1p41, L18), so gm R is 1.36 to 2.30 between 20 and 46.7 uA at tt, and the degeneration divides the unit's mismatch by 2.4 to 3.3. Because gm R stays the same over the resistor corners while gm/I rises at the cold and fast end, the degeneration is what keeps the offset row at ff, -40 C and the low passives (design note Offset, Memory study). The source drop is 0.21 V at 46.7 uA and scales with VG, which is the same poly, so MM keeps its VDS at every corner. The degenerated transconductance varies 1.21 to 1 between 46.7 and 20 uA, which shortens the spread of the loop delay with the signal, and it follows the resistor more than the transistor, which narrows the memory loop's spread over the corners. Width would match better still, but it loads G, where the memory loop's second pole is set.

## Why the loads and the common-mode loop matter

Whatever the common-mode loop does, the differential output current of the OTA charges the load on G and the load on the Cm plate together. With a slow common-mode loop, G follows the Cm plate only through its own gate capacitance, and the memory loop integrates on C_G instead of Cm, so tau_mem cannot fall below C_G/gm_MM. With a fast common-mode loop, Cm sets tau_mem, but the hold loop then carries both loads. The second pole of the memory loop is then near

    p2 = 2 g Cm / (C_A C_t + Cm (C_P + C_Mp))

where g is the OTA transconductance per output, C_A the capacitance on A and X, C_P and C_Mp the parasitics of the two outputs and C_t their sum with Cm. With the first cut's memory devices (C_G near 0.3 pF) p2 was only 1.2 times the memory crossover, and no affordable OTA current changed that. Cutting C_G by degeneration, cutting C_A with a small input pair, and cutting the sense resistance doublet (see the failures below) brought the ratio to about 3.

## Study of the two options

The plan allowed either equal output loads with a slow common-mode loop and more OTA current, or a common-mode loop faster than the memory loop. Both were run on `core_loops` and `core_step` (scripts/block_run.py, schematic with estimated wire loads).

Equal loads with a slow common-mode loop (no sense capacitors, the controlled sinks cut to W0.5, the fixed sinks widened) gave a memory-loop margin of 4 to 24 degrees at tt for 0, 30, 60 and 100 fF of balance on either output, and the step never settled, so the other corners were not run. The fast common-mode loop was taken. Its study with Cm moved by 10 % either way:

| corner | Cm | memory loop, worse end (deg) | common-mode loop (deg) | settling of the core (ns) | overshoot (uA) |
|---|---|---|---|---|---|
| tt | 90 % | 58.6 | 76.6 | 6.62 | 12.2 |
| tt | 100 % | 64.3 | 76.4 | 6.79 | 4.0 |
| tt | 110 % | 69.5 | 76.2 | 6.64 | 0.3 |
| ss_cold | 90 % | 68.8 | 70.8 | 5.20 | 0.4 |
| ss_cold | 100 % | 74.6 | 70.7 | 5.45 | 0.1 |
| ss_cold | 110 % | 80.0 | 70.6 | 6.73 | 0.1 |
| ss_hot | 90 % | 61.5 | 73.3 | 6.39 | 8.1 |
| ss_hot | 100 % | 67.3 | 73.1 | 5.92 | 0.7 |
| ss_hot | 110 % | 72.6 | 73.0 | 7.23 | 0.2 |
| ff_hot | 90 % | 48.3 | 85.4 | 6.09 | 25.5 |
| ff_hot | 100 % | 53.9 | 84.6 | 6.06 | 16.8 |
| ff_hot | 110 % | 59.0 | 84.1 | 6.20 | 9.3 |

Every case settles inside the sample phase. The only margin under 50 degrees is ff_hot with Cm 10 % low (48.3 degrees). Cm is kept at the nominal 0.11 pF, because a larger Cm costs settling at ss_hot. The drawn wiring later moved the balance, and the drawn core has Cm at 0.13 pF (9 x 7.5 um); see the layout note.

## Ports

`.subckt zvs_core VDD VSS PHI1 PHI2 VG VG_A VG_B VGX XP XN YP YN RGP RGN IBIAS_A IBIAS_B IBIAS_M GP_DRIVE GP GN_DRIVE GN CMP_DRIVE CMP CMN_DRIVE CMN CMSA_DRIVE CMSA CMSB_DRIVE CMSB`

| port | function | level at tt |
|---|---|---|
| PHI1, PHI2 | sampling and hold phases | 0 or VDD |
| VG | reference for Mr and the regulators | 0.52 V |
| VG_A, VG_B | reference inputs of OTA-A and OTA-B, joined to VG by the channel | 0.52 V |
| VGX | buffered VG, the far end of RX | 0.52 V |
| XP, XN | K' share inputs, 20 to 46.7 uA into the pin | VG |
| YP, YN | MO drains, to the sources of the output cascodes | VG |
| RGP, RGN | regulator outputs, to the cascode gates through the mux | about 1.3 V |
| IBIAS_A, IBIAS_B, IBIAS_M | 30, 30 and 20 uA into NMOS diodes | 0.78 V |
| GP_DRIVE, GP (GN_DRIVE, GN) | OTA output and memory gate, joined by the channel | 0.80 to 1.0 V |
| CMP_DRIVE, CMP (CMN_DRIVE, CMN) | OTA output and lead resistor of Cm, joined by the channel | 0.7 to 0.95 V |
| CMSA_DRIVE, CMSA (CMSB_DRIVE, CMSB) | common-mode sense node and controlled sink gates, joined by the channel | 0.8 V |

Each pair of ports that the channel joins is a loop break, so that `loops` can measure every loop of the core.

## Results on the schematic

These figures predate the drawn core and its last size changes (sense capacitors, controlled sinks, Cm, regulator mirror and capacitor). Schematic with estimated wire loads, from the block testbenches at each corner (`python3 scripts/block_run.py BENCH CORNER`). The testbenches drive X with ideal share currents, hold VG at the value of the poly reference (0.52 V at tt, 0.555 ss_cold, 0.605 ss_hot, 0.49 ff_hot, 0.44 ss_cold_hv, 0.605 ff_hot_lv), and load Y with an LVT cascode and a PMOS diode like the channel. The crossings are ss_cold_hv (ss, 1.9 V, -40 C, low R and C), ff_hot_lv (ff, 1.7 V, 125 C, high R and C), sf and fs (27 C).

| figure (testbench) | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | sf | fs |
|---|---|---|---|---|---|---|---|---|
| smallest VDS - VDSAT of an OTA device, mV (core_op) | 112 | 111 | 78 | 107 | 112 | 65 | 106 | 118 |
| memory loop, worse end, deg (core_loops) | 64.3 | 74.6 | 67.3 | 53.9 | 57.0 | 69.2 | 65.3 | 62.6 |
| hold loop in hold, deg (core_loops) | 79.8 | 77.1 | 82.0 | 84.8 | 79.9 | 80.8 | 80.6 | 79.2 |
| OTA common-mode loop, deg (core_loops) | 71.1 | 70.1 | 73.1 | 75.5 | 69.3 | 76.6 | 71.4 | 71.0 |
| settling of a 160 uA step, ns (core_step) | 6.79 | 5.45 | 5.92 | 6.06 | 5.59 | 5.14 | 6.50 | 6.96 |
| overshoot, uA (core_step) | 4.0 | 0.1 | 0.7 | 16.8 | 14.5 | 0.2 | 2.5 | 6.2 |
| A - VG at the sampling instant, p / n, mV (core_hold) | 3.0 / -2.2 | 3.1 / -0.8 | 4.0 / -2.7 | 2.7 / -4.8 | 2.3 / -1.8 | 4.1 / -2.8 | 2.9 / -2.1 | 3.3 / -2.3 |
| pedestal on G, side p, mV (core_hold) | -0.37 | -0.29 | -0.32 | -0.60 | -0.56 | -0.22 | -0.33 | -0.43 |
| droop over 64 held periods, uA (core_hold) | 0.18 | 0.16 | 0.10 | 0.27 | 0.26 | 0.16 | 0.25 | 0.14 |
| worst held error, shares swapping every sample, uA (core_alternate) | 0.07 | 0.02 | 0.05 | 0.12 | 0.17 | 0.11 | 0.08 | 0.07 |
| Y - VG in hold, side p, mV (core_hold) | -3.6 | -12.1 | -10.5 | 4.9 | -3.8 | -4.4 | -5.8 | -1.7 |

A mismatch run of the core alone (`core_mismatch`, tt, seeds 1 to 30, shares equal at 33.3 uA) gives a differential output offset of -0.27 uA mean and 1.66 uA sigma, and input offsets of OTA-A and OTA-B with a pooled sigma of 4.2 mV. The droop_offset testbench applies three times that (12.5 mV) to each OTA in opposite directions.

The Y regulators keep their devices in saturation at every corner, but two margins are under 50 mV: the tail at ff_hot (42 mV) and the load at ss_hot (33 mV). Their loop margin is about 69 degrees.

## Crossings of the drawn core

`make crossings` extracts the drawn core and runs the shortest testbench of each block with the extracted netlist (`scripts/block_run.py BENCH CORNER --layout`) at the four crossings, the channel's loops testbench with the drawn core at the same crossings and at two more (`signoff sim benches/crossings.toml loops`), and the channel's step testbench at tt, ss and ff with the supply and the temperature at both ends (section Settling of both step directions) and at the crossings of passives against transistors (section Settling at the crossed passives), and writes each result to build/crossings. On this revision the whole target ran in 21 minutes on 8 cores, beside `make offset-stats` with four jobs; every testbench ran and printed its figures. The block testbenches keep reltol=1e-4.

| figure (testbench) | ss_cold_hv | ff_hot_lv | sf | fs |
|---|---|---|---|---|
| VG, V (bias_op) | 0.419 | 0.653 | 0.520 | 0.521 |
| VINREF, V (bias_op) | 1.430 | 1.243 | 1.397 | 1.311 |
| VGX - VG, mV (bias_op) | 1.0 | 2.1 | 1.3 | 1.9 |
| smallest input-stage and OTA-M margin, mV (input_dc) | 181 | 97 | 47 | 230 |
| K' settling, worse side / difference, ns (input_step) | 3.77 / 3.14 | 4.59 / 3.96 | 5.03 / 3.05 | 3.82 / 3.60 |
| smallest VDS - VDSAT of an OTA device while sampling, mV (core_op) | 59.2 | 81.9 | 72.2 | 73.5 |
| Ms overdrive, V (core_op) | 0.673 | 0.477 | 0.649 | 0.495 |
| settling of a 160 uA step, ns (core_step) | 5.32 | 7.18 | 5.49 | 4.83 |
| overshoot, uA (core_step) | 1.65 | 0.04 | 0.06 | 0.26 |
| A - VG at the sampling instant, p / n, mV (core_hold) | 1.6 / -2.1 | 3.7 / -2.3 | 2.4 / -1.9 | 2.4 / -2.4 |
| held error, p / n, uA (core_hold) | -0.09 / -0.02 | 0.02 / 0.06 | -0.04 / 0.03 | 0.01 / 0.04 |
| droop of the difference over 64 held periods, uA (core_hold) | 0.16 | 0.10 | 0.13 | 0.08 |

core_op reads the margins by nets from the extracted netlist, as the channel's headroom row does, at one operating point with side p at the top and side n at the bottom of the share range. Every crossing keeps the 50 mV that the headroom row asks at the main corners. The input side keeps 47 mV at sf, which no row judges (input note).

The loops testbench names each crossing's own supply with `--at`, so that the rows with a supply of their own take the same run. The margins are those of its rows, in degrees (the three loops groups of `make crossings`); the core before the OTA change of section Settling at the crossed passives gave 59.4, 62.2, 60.2, 59.4, 54.2 and 53.5 degrees for OTA-A and 85.7, 89.0, 94.5, 94.0, 85.7 and 66.6 degrees for the side p regulator in these columns:

| figure (loops) | ss_cold_hv | ff_hot_lv | sf | fs | ff_hot_lv_low | ss_hot_low |
|---|---|---|---|---|---|---|
| pm_ota_a_deg / pm_ota_b_deg | 61.1 / 61.0 | 63.7 / 63.6 | 61.9 / 61.9 | 60.8 / 60.8 | 54.9 / 55.0 | 54.0 / 54.1 |
| pm_ota_a_cm_deg / pm_ota_b_cm_deg | 81.6 / 81.6 | 86.3 / 86.2 | 83.4 / 83.4 | 83.1 / 83.2 | 86.4 / 86.4 | 84.1 / 84.1 |
| pm_otam_deg / pm_otam_cm_deg | 74.4 / 138 | 74.2 / 133 | 79.2 / 148 | 70.9 / 130 | 86.3 / 125 | 86.9 / 127 |
| pm_regulator_p_deg / pm_regulator_n_deg | 85.7 / 86.0 | 87.4 / 87.7 | 94.5 / 94.8 | 94.0 / 94.4 | 84.1 / 84.5 | 63.0 / 63.4 |
| pm_vgx_deg | 79.0 | 84.7 | 81.8 | 82.0 | 81.2 | 80.0 |

ff_hot_lv_low and ss_hot_low are ff and ss at 1.7 V and 125 C on the low resistor and capacitor corners, where the memory loop crosses over fastest. The first is also a row of the channel's configuration (pm_ota_a_ff_lv, pm_ota_b_ff_lv), and the second, whose passive corner the rows cannot set, stands here.

### Attempts at the two crossings, before the LVT cascode bias

The core of the offset work kept 22 mV (xb_4) at ff_hot_lv and 42 mV at fs, and after its last size changes 25 and 44 mV. The attempts below were made on it. The LVT cascode bias diode, which came with the memory units' 4.4 kOhm, closed both crossings (table above), so the redraw of the sinks and the replica that the last row proposes was not made.

Two knobs outside the drawn core were tried (VG and the OTA bias current), and two size changes were tried on the schematic and on the extracted netlist to show what a redraw would buy. Each headroom figure is headroom_mv of core_op, with the device that sets it. The extracted core gives 22 mV (xb_4) at ff_hot_lv and 42 mV (xb_4) at fs as drawn, and 92, 84, 68 and 103 mV at tt, ss_cold, ss_hot and ff_hot. The schematic gives 65.5 and 128 mV at the crossings and 122, 116, 78 and 128 mV at the four corners. The memory loop is the worse end of pm_gp_sample in core_loops, 53.6 degrees at ff_hot on the extracted core and 64.3 degrees on the schematic.

| change and reason | ff_hot_lv, mV | fs, mV | tt / ss_cold / ss_hot / ff_hot, mV | cost | taken |
|---|---|---|---|---|---|
| VG from the reference set lower or higher (0.56, 0.60, 0.62 V at ff_hot_lv, 0.49 and 0.55 V at fs), to move the OTA input nodes | 21.4 to 21.7 (xb_4) | 41.6 (xb_4) | not run | none | no, G is set by the memory units and the Cm plate by the controlled sinks, so VG does not reach xb_4 |
| IBIAS_A and IBIAS_B at 18 uA, which lowers every VDSAT and the controlled-sink VGS and with it the output common mode | 47.4 (xa_3) | 74.1 (xb_4) | 81.7 / 75.1 / 84.2 / 89.7 | memory loop 52.1 degrees at ff_hot | no, ff_hot_lv stays under 50 mV |
| IBIAS_A and IBIAS_B at 17 uA, as above | 51.3 (xa_3) | 77.7 (xb_9) | 76.4 / 70.4 / 91.6 / 82.9 | memory loop 51.2 degrees at ff_hot, settling 8.84 ns at ff_hot_lv (7.67), 8.63 at ss_hot (7.65), 8.18 at ff_hot (7.67), overshoot 24.4 uA at ff_hot (19.9), droop 0.15 uA at ff_hot_lv (0.15) and 0.12 uA at fs (0.11) | no, the channel's OTA margin at ff_hot (52.9 degrees) would fall to about 50.5, at its limit |
| schematic, controlled sinks W3 to W4, to lower the output common mode | 65.6 (xa_3), xb_4 from 84 to 180 | 135 (xa_3), xb_4 from 129 to 217 | 131 / 117 / 78 / 130 | memory loop 63.4 degrees at ff_hot (64.3) | at a redraw |
| schematic, PMOS cascode replica diode W11 to W14, to raise a_pc and b_pc | 81.6 (xa_3) | 128 (xb_9) | 122 / 116 / 63.0 (xa_11) / 128 | load sources lose 15 mV at ss_hot | at a redraw, with the sinks |
| schematic, replica diode W16 | 90.3 (xa_3) | 128 (xb_9) | 122 / 116 / 54.8 (xa_11) / 129 | load sources lose 24 mV at ss_hot | no, too close at ss_hot |
| extracted core, controlled-sink fingers W1.5 to W2 | 40.2 (xa_3), xb_4 from 22 to 115 | 105 (xa_3) | 116 / 104 / 72.1 (xa_11) / 135 | memory loop 53.1 degrees at ff_hot | no, xa_3 then limits at ff_hot_lv |
| extracted core, replica diode fingers W2.75 to W3.5 | 34.2 (xb_4) | 50.3 (xb_4) | 92 / 84 / 56.4 (xb_12) / 103 | load sources lose 12 mV at ss_hot | no, ff_hot_lv stays under 50 mV |
| extracted core, both of the above | 52.3 (xa_3) | 114 (xa_3) | 116 / 104 / 60.0 (xa_11) / 135 | memory loop 53.1 degrees at ff_hot, settling 7.74 ns at ff_hot (7.67) and 7.86 ns at ss_hot (7.65) | yes, at the next redraw |

Lowering the output common mode frees xb_4 quickly but does nothing for xa_3, the G-side PMOS cascode of OTA-A, because side p sits at the top of the share range, where G is highest. xa_3 keeps 40 mV at ff_hot_lv on the extracted core, so every attempt at ff_hot_lv ends on xa_3 unless the cascode gate moves up or the VDSAT comes down. Only the lower bias current does the second without a redraw.

Without a redraw, fs is within reach (IBIAS_A and IBIAS_B at 19 uA already give 57.6 mV there, 18 uA give 74 mV), but ff_hot_lv is not. It needs 17 uA or less (19 uA gives 40 mV, 16 uA gives 55 mV), and that spends most of the OTA phase margin left at ff_hot. A redraw with W2 controlled-sink fingers and W3.5 replica fingers reaches 52 mV at ff_hot_lv and 114 mV at fs, costs half a degree of memory-loop margin, and leaves 60 mV at ss_hot.

Each figure comes from `scripts/block_run.py`. The VG rows use `python3 scripts/block_run.py core_op ff_hot_lv --layout --param vg_ref=0.60` and the like. core_common.sp then fixed IBIAS_A and IBIAS_B at 20 uA (30 uA now), so the bias rows use copies of core_op, core_loops, core_step and core_hold whose core_common.sp takes the two sources from a parameter ibias_ota, run as `python3 scripts/block_run.py COPY/core_op.sp ff_hot_lv --layout --param ibias_ota=17u`. The schematic rows use `python3 scripts/block_run.py core_op ff_hot_lv --cells VARIANT`, where VARIANT is a copy of cells/ with the sizes changed. The extracted-core rows use the same command with build/extracted/zvs_core.spice as zvs_core.sp in the copy and only the finger widths edited, so the wiring parasitics stay as drawn and the diffusion areas are those of the old fingers. block_run reads headroom_mv by nets from cells/zvs_core.sp, which does not match the extracted instance names, so these rows were read by nets from the edited netlist with zvs.headroom.

## Settling of both step directions

The settling row binds at every corner, supply and temperature, and a step can fall as well as rise. The step testbench applies a rising step from -80 to +80 uA at the start of a sample phase and a falling one four periods later, reads each against the tracking output at the same point of the sample phase three periods later, and gives the worse of the two; the rows settling_tt_hot (tt, 1.7 V, 125 C) and settling_ff_lv (ff, 1.7 V, 125 C, low passives) judge it where the earlier rising-only testbench at the four corners did not look.

With the memory units at W8.3 on 4.4 kOhm, the core before the series resistor missed both rows (`signoff sim signoff/channel.toml step` on the extracted core):

| condition | rising, ns | falling, ns |
|---|---|---|
| tt, 1.7 V, 125 C | 10.44 | 10.47 |
| ff, 1.7 V, 125 C, low R and C | 8.31 | 10.36 |
| ff_hot | 6.68 | 9.67 |
| ss_hot | 8.75 | 8.77 |

At tt, 1.7 V, 125 C the output reaches the band by about 7.5 ns and then leaves it again by 0.4 uA between 8.5 and 12 ns. A full-scale step moves each output by 80 uA, and each Y node first follows the cascode's change of VGS, about 60 mV, one side up and one down. The regulator, a 10 uA pair into 0.2 pF, crosses over near 30 MHz (loops, ss_hot) and returns Y with a time constant of about 3 ns, and the error current of that return is the tail. The schematic core at the same condition settles in 7.51 ns with the same Y waveforms, because its memory loop approaches from below and the Y tail then falls inside the band.

The studies below edit the extracted netlist of a channel run and rerun that run's deck: the regulator devices scaled in width, or a resistor added in series with each regulator capacitor, on the core before the resistor; the 15, 4 and 2.5 kOhm rows change the resistor's length in the first drawing, which had 10 kOhm. The last row is the drawn core. Settling is at tt, 1.7 V, 125 C and at ff, 1.7 V, 125 C on the low passives; the margin is the regulator's in hold at ss_hot, where it is lowest (56.8 degrees before).

| change | tt, 1.7 V, 125 C, ns | ff, 1.7 V, 125 C, low, ns | regulator margin in hold at ss_hot, deg | taken |
|---|---|---|---|---|
| regulator at twice its current and width | 7.73 | 8.95 | 43.9 | no, margin |
| three times | 8.57 | not run | 37.7 | no |
| twice, with 0.3 pF | 6.09 | not run | 50.1 | no, margin at its limit |
| twice, with 0.4 pF | 9.85 | not run | not run | no |
| twice, with 10 kOhm in series with 0.2 pF | 7.87 | 8.43 | 66.8 | no, more current than needed |
| 1.5 times, 10 kOhm | 7.90 | 8.50 | 69.3 | no |
| 10 kOhm at the present current | 7.96 | 8.61 | 73.0 | drawn first; ss at 1.9 V, 125 C gave 10.01 ns |
| 15 kOhm | 8.13 | not run | not run | no, ss at 1.9 V, 125 C 10.27 ns |
| 4 kOhm | 7.62 | 8.49 | not run | no, close to the 2.5 kOhm case |
| 2.5 kOhm | 10.03 | 10.13 | not run | no, the Y tail is back |
| 6 kOhm, drawn | 7.79 | 8.54 | 67.1 (study, the resistor added to the core before it) | yes |

The zero speeds the regulator without raising its current, and it adds phase where the hold loop lost it, so the margin in hold rises. A zero placed too high leaves the Y tail; one placed too low makes Y settle before the memory loop, and at ss, where the memory loop is slowest, its own approach from below is then what is left: at ss, 1.9 V, 125 C settling went from 9.44 ns (2.5 kOhm) through 9.57 (4 kOhm) and 9.74 (6 kOhm) to 10.01 (10 kOhm) and 10.27 ns (15 kOhm). 6 kOhm keeps every condition below 10 ns, between 10 kOhm, which misses at ss, and 2.5 kOhm, which misses at tt and ff; 4 kOhm also met the three conditions studied but lies closer to the low end.

The drawn core, step testbench at each locked corner's transistors and passives with the supply and the temperature at both ends (the step group of `make crossings`, `signoff sim benches/crossings.toml step --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.7,1.9 --at temp=-40,125`, run alone), worse of the rising and falling step, ns; the core before the change of the next section gave 6.51 to 9.74 ns here:

| transistors and passives | 1.7 V, -40 C | 1.9 V, -40 C | 1.7 V, 125 C | 1.9 V, 125 C |
|---|---|---|---|---|
| tt, typical | 6.18 | 6.45 | 6.12 | 7.06 |
| ss, high R and C | 8.39 | 8.60 | 8.57 | 9.00 |
| ff, low R and C | 6.73 | 5.07 | 8.40 | 7.64 |

ss_cold and ss_hot share their transistors and passives, so their runs gave the same figures. The skewed transistors (sf, fs) were not run with the channel's step. Passives against transistors are among the crossings that the specification names, and the next section gives the step there.

## Settling at the crossed passives

The step group at crossed passives of `make crossings` (`signoff sim benches/crossings.toml step --corner ss_hot_low,ff_hot_lv --at vdd=1.7,1.9 --at temp=-40,125`) runs the channel's step with ss transistors on the low resistor and capacitor corners and ff transistors on the high ones, with the supply and the temperature at both ends, and benches/crossings.toml holds the row settling_ss_hot_low (at most 10 ns at ss, 1.7 V, 125 C on the low passives). `signoff sim` judges every row of the step testbench at each condition that `--at` makes, so this row and the settling rows hold at all eight; none is missed. Worse of the rising and falling step, ns, on the drawn core:

| transistors and passives | 1.7 V, -40 C | 1.9 V, -40 C | 1.7 V, 125 C | 1.9 V, 125 C |
|---|---|---|---|---|
| ss, low R and C | 7.38 | 6.96 | 8.74 | 8.13 |
| ff, high R and C | 8.56 | 8.71 | 8.69 | 9.09 |

The core before the change (OTA-A and OTA-B from a 30 uA bias, a 2.3 kOhm lead resistor of 3.8 um) gave 7.48, 7.02, 10.72 and 9.86 ns in the first row and 9.20, 9.35, 9.28 and 9.74 ns in the second. At ss, 1.7 V, 125 C on the low passives the output overshot by 9.5 uA at 5 ns, swung to -1.6 uA at 7.5 ns and back to +0.37 uA at 10 ns. The swing is the memory loop of the side that ends at the low end of its share, whose margin was 53.7 degrees there (loops): its gate rang with a period of about 5 ns (-4.9 mV at 7 ns, +0.9 mV at 9.5 ns), while the other side's gate was within 0.1 mV. The Y nodes were still 10 mV from their final values at 10 ns, but they are not what was left: with the regulators at twice their current and width they were within 0.8 mV at 10 ns, and settling was still 10.52 ns.

The memory loop's crossover follows the poly of the degeneration resistors and the MIM of Cm, which move together, so it is about 1.6 times faster on the low passives than on the high ones, while its second pole, the hold loop, follows the transistors. On the high passives the loop approaches from below with about 1.5 ns (9.74 ns at ff, 1.9 V, 125 C), and on the low passives it rings. More damping from the lead resistor, the zero that the poly and the MIM move together, cost the high passives as much as it gave the low ones; a faster hold loop raises the ratio at every passive corner. The studies edit the extracted netlist of the channel's run at each condition and rerun its deck, as in the section before: on the core before the change, or from the fourth-last row on, on a drawing with the 40 uA bias and the 2.6 um lead resistor and the old widths; the last row is the drawn core. Settling in ns at ss, 1.7 V, 125 C on the low passives (ss low), ff, 1.9 V, 125 C on the high passives (ff high) and ss, 1.9 V, 125 C on the high passives (ss high); headroom is the headroom row's figure (`headroom`) at the corner named, the worst of the corners run:

| change | ss low | ff high | ss high | headroom, mV | taken |
|---|---|---|---|---|---|
| regulators at twice their current and width | 10.52 | not run | not run | not run | no, the Y tail is not what is left |
| lead resistor 5.0 um | 10.27 | 10.77 | not run | not run | no, ff high |
| lead resistor 5.5 um | 10.11 | not run | not run | not run | no |
| lead resistor 6.2 um | 9.90 | not run | not run | not run | no, the hold loop lost 3 degrees at ss low |
| OTA bias 36 uA | 8.38 | 10.19 | not run | -13.8 at ss_hot | no |
| OTA tail alone 1.2 times | 10.36 | 9.95 | not run | not run | no |
| OTA bias 36 uA, lead resistor 2.6, 3.0, 3.4 um | 10.38, 8.71, 8.54 | 9.09, 9.48, 9.85 | 9.10, 9.48, 9.85 | -13.8 at ss_hot | no, headroom |
| OTA bias 40 uA, lead resistor 2.6 um | 8.66 | 9.36 | 9.36 | -78.2 at ss_hot, xb_4 | no, headroom |
| as above, controlled sinks 4/3 as wide | 8.72 | 9.20 | 9.12 | -12.7 at ss_hot, xa_3 | no, headroom |
| as above, every OTA device but the pair 4/3 as wide | 8.64 | 9.11 | 9.02 | 50.5 at ss_cold, xb_11 | no, 0.5 mV of room |
| as above, the PMOS cascode bias diode and its sink kept, drawn | 8.74 | 9.09 | 9.00 | 55.5 at ss_cold, xa_11 and xb_11 | yes |

The 40 uA bias with the old widths ran every OTA device at 1.15 times its VDSAT and raised the output common mode, which the cascodes could not take at ss_hot; at 4/3 of their width every density is that of the 30 uA core, and only the pair runs at 4/3 of its current. The cascode bias diode kept W0.84 at 15 uA: at W1.12 and 20 uA, the same density, it lies in another width bin of the LVT model and left the load sources 5 mV less at ss_cold; with W0.84 at 19 and 22.5 uA the G-side cascode kept 9.5 and -49 mV at ss_hot. The lead resistor went from 3.8 to 2.6 um (2.3 to 1.75 kOhm at tt) to give the high passives back their speed; on the drawn core 2.8 and 3.0 um gave 8.66 and 8.57 ns at ss low and 9.28 and 9.47 ns at ff high.

At ss, 1.7 V, 125 C on the low passives the output's second swing still peaks near 10.2 ns, at 0.29 uA after the rising step and 0.30 uA after the falling one, against the 0.32 uA band, and the lead resistor at 2.8 or 3.0 um or sense capacitors of 5 um instead of 6.25 um (8.42 ns) leave it at 0.29 to 0.30 uA. Settling there is 8.74 ns while that swing stays inside the band, and would move past 10.5 ns if the swing grew by a tenth.

The OTA margins at the four corners rose to 57.0 degrees at ff_hot (56.3 before), and to 54.9 degrees at ff, 1.7 V, 125 C on the low passives (54.2); the regulator margin at ss_hot fell from 69.5 to 67.2 degrees; the headroom row's worst is 55.5 mV at ss_cold (60.4); the model's noise estimate is 1.04 uA at tt (1.06) and 1.25 uA at ff_hot (1.26). The channel takes 0.31 mA more, 2.41 mA at tt (section Supply current).

## Supply current

Each OTA takes 560 uA plus 75 uA of bias, and the memory bias and the regulators about 60 uA, about 1.33 mA for the core at tt. The first cut's core took 0.54 mA, the corner-closing core 0.70 mA and the core of the offset work 1.02 mA. Each increase is for the hold loop, whose crossover sets the memory loop's margin. 0.32 mA let the hold loop keep pace with the memory units at 1.5 times their area, without which OTA-A kept 47.9 degrees at ff_hot (design note Offset), and the last 0.31 mA damps the memory loop on the low passives (section Settling at the crossed passives).

## Design failures

| failure | cause | fix |
|---|---|---|
| The channel's held output was 1.1 mA at the first run of the new core | The folded cascode inverts on the side of the input device, and G was on A's own side, so the memory loop was positive | The pair gates were swapped, so G hangs on the VG side of the fold |
| PMOS cascode bias at 0.09 V and both cascodes in triode | A W1/L3 standard-VT diode needs about 1.7 V of VSG at 10 uA | The diode is a standard-VT device at the density of the LVT cascode, W11/L0.5 after the headroom work |
| Memory loop at 32 degrees with the first cut's W8/L1.4 units and 0.25 pF of Cm | The hold loop, the memory loop's second pole, was only 1.2 to 2 times above the memory loop because both OTA loads and the 0.17 pF on A slow it; a 120 MHz common-mode loop cost another 10 degrees | Degenerated W4/L0.7 units, then W5.6/L0.5, with a sixth of the gate area, a W32/L0.35 pair, smaller cascodes and smaller sense capacitors |
| A 240 uA tail with a W64 pair lowered the margin at ff_hot from 50 to 38 degrees | The wider pair added more to C_A than the current added to g | The pair went to W32/L0.35, and 40 uA of the output branches went into the tail instead (200 uA tail) |
| A 2.5 ns tail after the overshoot, 0.4 uA left at the end of phi1 at ss_hot | The sense resistors and capacitors form a divider of 1 at DC and about 0.5 at high frequency against the controlled sink gates, a doublet near 40 to 80 MHz | 30 kOhm sense resistors at first; later narrower controlled sinks and larger sense capacitors bring the high-frequency ratio to about 0.8, which allows 100 kOhm again |
| A 15 to 20 mV away from VG on the side at 46.7 uA | With 30 kOhm sensing the OTA's differential gain was about 30, so A moved with G | 100 kOhm sensing, differential gain about 120, A within 5 mV at every corner |
| Memory-loop margin 48 degrees at ff_hot with 100 kOhm sensing | The poly, MIM and MOS corners all make ff_hot the fastest corner for the memory loop | A 2 kOhm lead resistor in series with Cm puts a zero near 700 MHz, worth 4 to 6 degrees at every corner |
| NMOS cascode under the Cm plate at -119 mV and the G-side PMOS cascode at -11 mV at ss_hot | Degeneration raised G by about 0.15 V to as much as 1.1 V, while the output common mode stayed at 0.81 V, so the Cm plate (2 CM - G) fell to 0.52 V | Narrower controlled sinks raise the common mode, lower NMOS cascode bias, wider PMOS cascodes and a wider PMOS bias diode |
| G-side PMOS cascode at -36 mV at the crossing ff_hot_lv | At 1.7 V and 125 C the high poly corner raises G while the fast standard-VT bias diode leaves 0.46 V across the load sources | Memory units of the same area at a wider W/L (W5.6/L0.5), which lowers G by about 40 mV, a common mode lowered with them (W4 controlled sinks), and a W11 bias diode; the cascode now keeps 65 mV |
| Mr of W0.42/L40 failed the operating point (no valid model) | pfet_01v8 has no model bin at that length | Two W0.42/L20 devices in series |
| Droop of 0.8 uA at tt and about 2.4 uA per side with three-sigma OTA offsets | Mr (40 MOhm) carried the few millivolts between A and VG in hold | Mr raised to 135 to 460 MOhm with a replica current of about 25 nA |
| Memory units at 1.5 times their area for the offset row left OTA-A 47.9 degrees at ff_hot | The larger gate load on G slowed the hold loop, the memory loop's second pole | OTA-A and OTA-B at 1.5 times their width and current, the pair unchanged (design note Offset, attempts 3 and 4) |
| With the faster OTAs, the hold loop while sampling kept 48.1 degrees at ss_cold | The 6.2 um lead resistor, tried earlier for the memory loop, moved the Cm zero where it costs this loop | The lead resistor returned to 3.8 um: 55.3 degrees at ss_cold |
| A larger Cm (15 and 25 %) restored the memory-loop margin but missed settling at ss_cold and ss_hot (10.7 to 12.3 ns) | Cm sets the memory loop's time constant | Not taken |
| OTA-A and OTA-B kept 49.3 and 49.4 degrees at ff, 1.7 V, 125 C on the low passives, and 48.9 and 49.0 degrees with ss transistors there (loops, memory loop broken at G) | The memory loop crosses over fastest on the low MIM and poly corners at 125 C, most at the end of the share where the memory unit carries least, and its compensation had been set at ff_hot, 1.9 V, with 1.4 degrees to spare; the low supply takes about 2 more | Memory units degenerated by 4.4 kOhm (W8.3/L0.61), whose transconductance follows the resistor more than the transistor: 54.3 and 53.6 degrees. Rows pm_ota_a_ff_lv and pm_ota_b_ff_lv hold the ff case, and `make crossings` runs the loops testbench at the ss one |
| Settling of 10.47 ns at tt, 1.7 V, 125 C and 10.36 ns for the falling step at ff, 1.7 V, 125 C on the low passives, after the memory units' change for the offset (W8.3 on 4.4 kOhm); the rising-only testbench at the four corners did not show it | Each Y node moved about 60 mV with a full-scale step and its regulator returned it with about 3 ns, and the return's current was the tail; the schematic's slower memory loop had hidden it | The step testbench takes both directions and two rows judge the hot low-supply conditions; 6 kOhm in series with each regulator capacitor, after three attempts at more regulator current (section Settling of both step directions) |
| Memory units at twice the width (W13.8) on 4.4 kOhm left 44.3 to 45.5 degrees at the low-passive crossings and 12 ns of settling at ss_hot and ff_hot, and a 6.2 um lead resistor gave back only 2 degrees | The wider gate loads G, where the memory loop's second pole is set | Width 1.2 times (W8.3) with the longer resistor (design note Offset, Memory study) |
| The G-side PMOS cascode of OTA-A (xa_3) kept 0.4 mV of VDS - VDSAT at ff_hot_lv with 4.4 kOhm of degeneration (-21.6 mV with W6.9 units), while the load sources kept 180 mV | G rose by the larger source drop, and the standard-VT cascode bias diode left the load sources the difference of the two thresholds, which is largest with fast transistors | The cascode bias diode is LVT like the cascodes, W0.84/L0.5, so the load sources keep 60 to 130 mV at every corner and the cascodes the rest |
| Settling of 10.72 ns at ss, 1.7 V, 125 C on the low passives (falling step; rising 10.65 ns), a crossing of passives against transistors that the step testbench had not been run at | The memory loop of the side at the low end of its share rang with a period of about 5 ns: its crossover follows the poly and the MIM, which the low corners both make fast, while its second pole, the hold loop, follows the transistors; the Y tail was not what was left (10.52 ns with the regulators at twice their current) | OTA-A and OTA-B at 4/3 of their width and current from a 40 uA bias, the pair and the PMOS cascode bias kept, and a 2.6 um lead resistor; row settling_ss_hot_low in benches/crossings.toml and the step group at crossed passives of `make crossings` (section Settling at the crossed passives) |

Failures of the first cut's memory (telescopic OTA, separate `ota_ab` and `zvs_memory` cells):

| failure | cause | fix |
|---|---|---|
| The OTA held A at 0.05 to 0.4 V with its output saturated | The PMOS cascode bias diode (W1/L1) pushed pc to 0.15 V, and the differential-difference CMFB lost its range when one output went high, so a state with the pair in triode was stable | The pc diode was resized to W1.5/L0.5, and the CMFB was rebuilt with resistive sensing, which keeps sensing the common mode when an output saturates |
| Output common mode 50 to 65 mV above VCM | The sense device that drained to VSS saw a different VDS from the one that drained into the mirror diode, and the fixed and controlled sinks were not balanced | A matching diode was added on the other sense drain, and the fixed sink was sized so that the controlled part sits at mid-range |
| Pair and PMOS cascodes in triode at tt with VG = 0.55 V | A 240 uA tail with a W30 pair and W30 cascodes needed 0.45 V of VDSAT between the tail and G | The tail went to 160 uA, the pair to W60, the cascodes to W80, and VG to 0.60 V at tt |
| G drifted 3.5 mV in the first 50 ns of hold | The sense resistors were unequal (one was still 200 kOhm) and the bypass capacitors formed a slow pole-zero pair with the sense gate capacitance | The resistors were made equal at 100 kOhm and the bypass capacitors removed |
| Pedestal of 2.5 mV on G and 0.9 to 4.7 uA held error | Charge from Ms moved the Cm side, and the common-mode loop then moved G | A half-size dummy switch on A driven by phi2 was added |
| Y regulator margin 36 degrees | The PMOS load mirror pole sat near 360 MHz, close to the 300 MHz crossover | The load devices were halved and 0.1 pF was added on RGP and RGN |
| OTA common-mode loop overshoot of 37 % with 0.1 pF loads | The sense pole of the 100 kOhm resistors and W4 sense gates lay near the loop crossover | The sense devices were cut to W2/L0.5. The loop is now stable only with the memory loads, as listed above |
| Operating point failed (NaN) at ss_cold | Mr at W0.42/L20 did not evaluate in subthreshold at -40 C | Mr was shortened to L10, and the replica was widened to W40 to keep about 40 MOhm |
| Settling missed by 1.38 uA with a 20 uA overshoot | Cm (0.25 pF) was smaller than the 0.42 pF on G, so the fast mode left part of the error charge to the slow OTA common-mode loop | Cm was raised to 0.44 pF to balance the two OTA loads |
| Adding 0.15 pF from CMP to VSS to balance the loads cut the OTA-A margin to 30 degrees | The extra load on the inverting output slowed the hold loop from 520 to 224 MHz | The balance was made with Cm, which loads the hold loop only in series with node A |
| Settling failed again with Cm at 0.50 pF and above | The imbalance changed sign and the tail became an undershoot | Cm was set at 0.44 pF, where settling and the held error with alternating steps both pass |
| Halving the gate load (W8/L1 units) with Cm at 0.20 to 0.30 pF rang for 8 ns | The lighter load moved the OTA common-mode loop toward its stability limit, and G rose to 0.79 V, which put A 6 mV off VG because VCM was not moved | The W16/L1 units were kept |
| A faster common-mode loop (30 to 40 uA sense pair, all or most of the sink controlled) shifted the output common mode by up to 70 mV, left the PMOS cascode xm3 with no VDS - VDSAT, and never settled better than 9 ns | The NMOS mirror ratio moved with the VDS difference between the diode and the sinks, and with the 100 kOhm sense resistors the wider sense pair put a pole near 200 MHz in the common-mode loop (46 degrees) | The OTA common-mode loop was left as it was |
| Sense resistors cut to 50 kOhm with a W8 sense pair: the tracking output rang at about 110 MHz and A moved by 5 mV | The lower differential gain made A a weak virtual ground, and the common-mode and memory loops then interacted | The 100 kOhm resistors were kept |
| W8/L0.5 units with 0.3 pF of MIM on G, meant to make the balance track Cm, left 0.5 to 0.9 uA at the end of phi1 | G rose to 0.70 to 0.76 V and the output common mode sat 25 mV above VCM, which shifted the balance point, and the tail remained | The W16/L1 units were kept |
