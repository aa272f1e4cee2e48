# Input stage and OTA-M

## Design

Each input pin is held near 1.15 V by a common-gate stage. A PMOS tail (xmtp, xmtn) sources IT = 161.5 uA into the pin, the sense mirror sinks ICM + iD/2, and the rest flows through three equal LVT PMOS common-gate units whose n-well is tied to the pin. Two units (K) drain into a wide LVT NMOS diode and one unit (K') drains into node X of the memory. The K' share is therefore a third of the common-gate current.

IT is 161.5 uA rather than 150 uA because the 100 kOhm of the source model draws V_IN/100k = 11.5 uA from the pin. With 161.5 uA the K' share is 33.4 uA at zero input and spans 20.0 to 46.8 uA over ±80 uA at tt, as the memory expects.

OTA-M is a standard-VT NMOS pair (xm1, xm2) on the input pins. Each drain is loaded by a fixed PMOS source, a PMOS source controlled by the common-mode feedback, and a 3.5 kOhm poly resistor to a shared centre-tap diode (xmk). The resistors set a flat differential gain. The diode gives the drain common mode a defined level at about 20 kOhm, so the common-mode loop has only one high-impedance node (cmq). An LVT NMOS source follower with an 8.9 kOhm poly pull-down moves each drain about 0.65 V down to the common-gate gate. The followers are what allow the pair to stay saturated, because the common-gate units need VSG of 0.69 V (tt) to 0.86 V (ss_cold) while the pair has only 0.76 to 0.81 V of VGS. Without the shift the pair VDS would be VGS minus VSG, which is under 0.1 V at tt and negative at ss_cold.

The common-mode feedback is a small five-transistor amplifier. Two devices on INP and INN sit on the diode side of an LVT PMOS mirror and two devices on VINREF sit on the output side. Its output cmq drives the controlled load sources, and a 0.72 pF MIM capacitor on cmq sets the dominant pole of the common-mode loop. The loop signs are as follows: a rising pin lowers its own common-gate gate through the pair, and a rising input common mode raises cmq, cuts the controlled load current, lowers the drains and so lowers both gates.

Both PMOS mirrors (the input tails and the OTA-M fixed loads) have an LVT device stacked in the reference branch, gate and drain at the mirror gate and source on the reference drain. The reference transistor then sits at VSD of about 0.75 V, near the VSD of the devices it mirrors, instead of its own VSG of 1.3 V. A plain mirror with L = 1 um delivered 119 uA instead of 150 uA.

## Ports

`.subckt input_stage VDD VSS INP INN GCP GCN XP XN IBIAS`

| port | function | level (tt, zero input) |
|---|---|---|
| VDD, VSS | supply and ground | 1.7 to 1.9 V |
| INP, INN | input pins, source of the common-gate units and drain of the tails | 1.148 V |
| GCP, GCN | common-gate gates, driven by ota_m | 0.45 V (0.29 V ss_cold, 0.66 V ff_hot) |
| XP, XN | K' drains, current flows out of the pin into the memory, which must hold them at VG | 33.4 uA, 20.0 to 46.8 uA at full scale |
| IBIAS | 20 uA into an NMOS diode | 0.78 V (0.82 V ss_cold, 0.74 V ff_hot) |

`.subckt ota_m VDD VSS INP INN GCP GCN VINREF IBIAS`

| port | function | level (tt, zero input) |
|---|---|---|
| VDD, VSS | supply and ground | 1.7 to 1.9 V |
| INP, INN | sense inputs, gates only | 1.148 V |
| GCP, GCN | follower outputs to the common-gate gates, GCP follows INP inverted | 0.45 V |
| VINREF | input common-mode reference, gates only | 1.15 V |
| IBIAS | 20 uA into an NMOS diode | 0.71 V (0.76 V ss_cold, 0.66 V ff_hot) |

The port lists are those of the plan.

## References and supply

| reference | value | tolerance and tracking |
|---|---|---|
| VINREF | 1.15 V, no DC current | 1.10 to 1.18 V at every corner, with no tracking needed. At 1.20 V the controlled load keeps only 0.02 V of margin at ff_hot (1.10 and 1.20 V were run at ss_cold and ff_hot). |
| VG on XP, XN | 0.55 V | The K drains sit on the LVT diode at 0.54 V (tt), 0.59 V (ss_cold), 0.51 V (ss_hot) and 0.47 V (ff_hot). A VG that tracks an nfet_01v8_lvt VGS keeps the static split error small. |
| IBIAS | 20 uA into each block | as supplied by the bias block |

| block | VDD current at tt | plan |
|---|---|---|
| input_stage | 334.8 uA | 300 uA |
| ota_m | 299.7 uA | 450 uA |

The input stage exceeds its share by 35 uA because IT was raised to 161.5 uA. With IT = 150 uA it would take 312 uA and the K' share would span 16.2 to 42.8 uA. The two blocks together stay within the 750 uA that the plan gives them. Neither figure includes the two 20 uA bias currents, which come from the bias block.

## Split ratio

The K units must see the drain voltage of the K' unit for the split to stay 2:1. X is held at VG by the memory, while the K drains sit on a diode whose voltage moves with the current. Two measures keep the difference small. The diode (W = 70 um, L = 1 um) is wide enough to sit in moderate inversion at 0.54 V for 67 uA, close to VG at zero input, and its voltage moves by only +20 mV and -27 mV over full scale at tt. The common-gate units use L = 0.75 um, which lowers their output conductance from about 12.5 uS (L = 0.5 um) to 7.2 uS at 33 uA.

What remains is almost entirely a gain error. Over full scale the differential split error on the K' current is -0.36 uA at tt (about 1.1 uA at the output), and its non-linear part is 0.001 uA. The static split error at zero input is -0.05 uA per side at tt, +0.22 uA at ss_cold and -0.33 uA at ff_hot. It is common to both sides, so it reaches the differential output only through mismatch.

## Results

All figures are from the schematic with estimated wire loads. The decks are `input_dc`, `input_step` and `input_loops`. The bench has both blocks, the source model (ideal sink, 100 kOhm and 1 pF on each pin), XP and XN held by ideal 0.55 V sources at every corner, VINREF = 1.15 V and ideal 20 uA bias currents. Saturation margins are VDS - VDSAT, the worst over -80, 0 and +80 uA.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| idd_input_ua | 334.8 | 316.8 | 330.7 | 345.3 |
| idd_otam_ua | 299.7 | 243.4 | 296.9 | 372.7 |
| vin_v (zero input) | 1.148 | 1.148 | 1.147 | 1.145 |
| vgc_v | 0.453 | 0.288 | 0.509 | 0.660 |
| kprime_0_ua | 33.38 | 30.75 | 32.64 | 34.80 |
| kprime_m80_ua / kprime_p80_ua | 46.77 / 20.03 | 44.23 / 17.30 | 45.98 / 19.35 | 48.09 / 21.57 |
| kprime_gain (ideal 0.3333) | 0.3342 | 0.3366 | 0.3329 | 0.3315 |
| lin_kprime_ua | 0.0026 | 0.0022 | 0.0032 | 0.0032 |
| lin_out_ua | 0.008 | 0.006 | 0.010 | 0.010 |
| vin_diff_fs_mv | -24.0 | -18.2 | -29.4 | -34.2 |
| split_fs_ua | -0.36 | -0.70 | -0.24 | -0.02 |
| margin_pair (V) | 0.568 | 0.482 | 0.550 | 0.682 |
| margin_otam_tail | 0.254 | 0.233 | 0.238 | 0.271 |
| margin_otam_load | 0.326 | 0.461 | 0.121 | 0.110 |
| margin_cg_k | 0.337 | 0.345 | 0.315 | 0.321 |
| margin_cg_kprime | 0.346 | 0.405 | 0.302 | 0.269 |
| margin_input_tail | 0.393 | 0.331 | 0.252 | 0.449 |
| pm_otam_deg | 81.2 | 62.5 | 82.8 | 99.7 |
| ugf_otam_hz | 291 M | 366 M | 232 M | 194 M |
| pm_otam_cm_deg | 64.3 | 61.6 | 68.9 | 66.0 |
| ugf_otam_cm_hz | 18.6 M | 20.9 M | 13.4 M | 16.1 M |
| a_m_dc | 3.44 | 4.08 | 3.25 | 2.70 |
| a_m_500meg | 2.92 | 3.11 | 2.54 | 2.50 |
| f3db_otam_hz | 714 M | 567 M | 594 M | 933 M |
| tau_in_ns | 0.205 | 0.163 | 0.253 | 0.356 |
| settle_kprime_ns (0.1 uA) | 3.34 | 4.95 | 4.08 | 3.80 |
| in_excursion_mv | 24.3 | 21.2 | 29.7 | 34.6 |

The loop gains are found by Middlebrook's double injection (a series voltage source and a shunt current source) at the break between the OTA-M outputs and the common-gate gates, driven in antiphase for the differential loop and in phase for the common-mode loop. tau_in is 1/(2 pi f) at the -3 dB frequency of the differential input impedance. The single-pole estimate C_IN/(gm_CG (1 + A_M)) gives about 0.32 ns at tt. The input excursion during the step is monotonic and equals the final differential shift of the pin.

A supply and bias ramp from zero to full value in 1 us was run at tt, ss_cold and ff_hot outside the decks. Each run settled to the DC operating point.

## Open points

- Mismatch was not run. The units are sized for headroom and speed only: the common-gate units are 11 um2 each and the tails W = 120 um, L = 2 um. Neither has been checked against the offset budget (1.0 uA per side for the split, 0.4 uA for the tail).
- Noise, and start-up from nodes held at either rail, were not run.
- A_M is about 3 up to 500 MHz, but its -3 dB frequency is only 567 MHz at ss_cold. More follower current or smaller common-gate units would raise it.
- At ss_cold the tails give 153 uA, so the K' share falls to 17.3 uA at +80 uA.
- The n-well of each side's common-gate units is represented by an estimated 40 fF on the pin, because the kit has no well junction model in this set-up.
- The controlled load (xmcp, xmcn) keeps only 0.11 to 0.12 V of margin at ss_hot and ff_hot.

## Design issues met

| failure | cause | fix |
|---|---|---|
| OTA-M pair out of saturation with its drains on the common-gate gates | LVT common-gate VSG (0.68 V at tt and 0.86 V at ss_cold for 33 uA in W = 8 um, L = 0.5 um) close to or above the pair VGS, which leaves the pair VDS under 0.1 V | LVT NMOS followers between the pair drains and the gates |
| tails at 119 uA instead of 150 uA | reference at VSD = 1.3 V against 0.65 V on the tails, so channel-length modulation set the ratio | L = 2 um and an LVT device stacked in the reference branch, ratio set for 161.5 uA at tt |
| input held at 0.98 to 1.03 V instead of 1.15 V, feedback output at its lower limit | standard-VT controlled PMOS needed VSG = 1.45 V, which put cmq below the sources of the feedback pair, and the centre-tap diode held the drains too low | LVT controlled PMOS and LVT feedback mirror, centre-tap diode W = 2 um, L = 2 um |
| common-mode loop 33 degrees at 49 MHz | feedback transconductance too high for 0.29 pF on cmq, with poles near 100 MHz on the pins and drains | feedback tail 4.4 uA and 0.72 pF on cmq, 64 degrees at 19 MHz |
| K' gain 1.7 % high (split error -0.89 uA over full scale) | common-gate output resistance of 80 kOhm at L = 0.5 um against the diode voltage swing | units W = 15 um, L = 0.75 um and diode W = 70 um, split error -0.36 uA |
