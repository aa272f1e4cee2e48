# ZVS memory core

## Design

Each side of the core is a current memory closed around a fully differential OTA (`ota_ab`, used twice). During phi1 the LVT switch Ms joins X to A, the non-inverting input of the OTA. The output in phase with A drives the memory gate G, and the opposite output drives the hold capacitor Cm (0.44 pF MIM) back to A. The memory loop (A up, G up, MM sinks more, X down) forces the MM current to equal the current into X with X and A at VG. The hold loop (A up, opposite output down, Cm pulls A down) holds A as a virtual ground in both phases, so the charge on A fixes G once Ms opens. Mr (an NMOS in subthreshold, about 40 MOhm) gives A its DC path to VG. During phi2 the LVT switch Mt connects X through RX (3 kOhm poly) to VGX. MO is three MM units on G, and its drain Y is held at VG by a per-side regulator that drives the gate of the output cascode in the test mux.

A dummy switch of half the width of Ms, with both terminals on A, is driven by phi2. It takes back the channel and overlap charge that Ms leaves on A, so the pedestal on G is about 0.1 mV instead of 2.5 mV. It acts 0.95 ns after phi1 falls, so the held value is final from the start of phi2.

Cm is sized to balance the capacitance on G (four W16/L1 gates and the OTA output, about 0.42 pF). The OTA common-mode loop sets CMP to 2 VCM - G in steady state, so during a step the error charge that flows through Cm must equal Cm times the change of G. The fast mode of the loop, with the time constant C_G/(gm_MM (1 + C_CMP/Cm)), passes C_G/(Cm + C_CMP) times that charge. Any difference is left to the common-mode loop, which is much slower (an estimated 0.1 mS per output against about 0.9 pF) and shows as a tail of a few ns on the tracking output. With Cm at 0.25 pF this tail started 20 uA high. When the loads balance, the loop settles as one pole with tau = Cm/gm_MM. The balance is narrow. At tt, settling stays under 10 ns only for Cm between 0.42 and 0.46 pF, and the held error with alternating steps rises from 0.35 uA at 0.43 pF to 1.4 uA at 0.47 pF, so 0.44 pF was chosen.

In hold the charge on A fixes CMP, and the common-mode loop then moves G until G = 2 VCM - CMP. Whatever part of the common-mode tail is left when phi1 falls therefore still moves G in phi2. This is why the held error follows the balance more closely than the tracking output does.

The OTA is a telescopic cascode with an LVT PMOS pair in an n-well at VDD. The body effect raises the pair threshold, which gives the output room to reach G. The PMOS cascode gate is a diode hung from the tail node, so the pair keeps its VSD as VG moves. The common mode is sensed with two 100 kOhm poly resistors and compared with VCM by a small PMOS pair, which steers part of each NMOS sink through a mirror of ratio 4. The sense resistors set the differential gain near 90. The output common mode settles 17 mV above VCM at tt.

VCM comes from `zvs_memory`: a diode of the memory device type at the current density of 31 uA in a unit, so it tracks G over corners. The regulator compares Y with VG after both are shifted up by matched LVT PMOS source followers, because an NMOS pair needs its inputs well above 0.6 V and a PMOS pair cannot drive RG up to 1.4 V.

## Ports

`.subckt ota_ab VDD VSS INP INM OUTP OUTM VCM IBIAS`

| port | function | level at tt |
|---|---|---|
| INP | non-inverting input, node A (AP or AN) | VG |
| INM | inverting input, VG | VG |
| OUTP | output in phase with INP, memory gate GP or GN | 0.67 to 0.73 V |
| OUTM | opposite output, Cm plate CMP or CMN | 0.69 to 0.76 V |
| VCM | output common-mode reference from `zvs_memory` | 0.69 V |
| IBIAS | 20 uA into an NMOS diode | 0.78 V |

`.subckt zvs_memory VDD VSS PHI1 PHI2 VG VGX VCM XP XN AP AN GP GN CMP CMN YP YN RGP RGN IBIAS`

| port | function | level at tt |
|---|---|---|
| PHI1, PHI2 | sampling and hold phases, logic levels at VDD | 0 or VDD |
| VG | reference of the OTA inputs and Mr, no DC load | 0.60 V |
| VGX | buffered VG for RX, carries up to about 30 uA | 0.60 V |
| VCM | common-mode reference out, to both OTAs | 0.69 V |
| XP, XN | K' share inputs, 20 to 46.7 uA into the pin | VG |
| AP, AN | OTA-A and OTA-B input nodes | VG |
| GP, GN | memory gates, from the OTA output in phase with A | 0.67 to 0.73 V |
| CMP, CMN | Cm plates on the opposite OTA outputs | 0.69 to 0.76 V |
| YP, YN | MO drains, to the sources of the output cascodes | VG |
| RGP, RGN | regulator outputs, to the cascode gates through the mux | 1.33 to 1.41 V |
| IBIAS | 20 uA into an NMOS diode | 0.78 V |

VCM is a port that was added to both cells. Side p (XP, GP, YP, RGP) drives OUTN and side n drives OUTP.

## References

The bias block makes VG from a poly resistor fed by 20 uA: 0.600 V at tt, about 0.635 V at ss_cold, 0.70 V at ss_hot and 0.57 V at ff_hot. The memory benches still use the earlier line below, which gives 0.600 V at tt, so only the tt figures correspond to the bias block. VG must rise with temperature. The benches model it as 0.60 V + 0.75 mV/K × (T - 27 C), which gives 0.55 V at -40 C and 0.67 V at 125 C, and VGX equals VG. The low end keeps the Ms overdrive at 0.33 V at ss_cold, and the high end is needed because the OTA pair threshold falls at ff_hot. A tolerance of ±20 mV around this line is assumed and has not been checked. VG must stay under 0.60 V at ss_cold and under 0.75 V everywhere. The ff_hot result below shows that 0.67 V is not yet enough there.

## Supply current

| block | tt | ss_cold | ff_hot |
|---|---|---|---|
| `ota_ab`, each, including its IBIAS | 236 uA | 197 uA | 275 uA |
| `zvs_memory`, including its IBIAS | 69 uA | 66 uA | 71 uA |

## Results

The figures come from schematic simulation with estimated wire loads. The tt column is for Cm = 0.44 pF. The ss_cold and ff_hot columns were simulated with Cm = 0.25 pF and have not been rerun, except for the memory_step rows, which are for Cm = 0.44 pF. At ss_hot memory_step leaves 1.00 uA at the end of phi1 with 10.0 uA of overshoot. The corner runs use the VG line of the benches, not the values of the bias block. The test-mux cascode is stood in for by an nfet_01v8_lvt W10/L0.5 with 3 kOhm in its gate, and the ADC by a diode-connected pfet_01v8_lvt W20/L0.5 with 0.3 pF. A 30 fF capacitor on each X stands in for the common-gate drain.

| figure (deck) | target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| X - VG at end of phi1, p / n (memory_hold) | 5 mV | 1.0 / -3.0 mV | 2.3 / -0.1 mV | -15.8 / -52.2 mV |
| A - VG at end of phi1, p / n | 5 mV | 1.0 / -3.0 mV | 2.3 / -0.1 mV | -15.8 / -52.2 mV |
| G change over 64 held periods, p / n | 1 mV | -0.08 / 0.23 mV | -0.31 / 0.00 mV | 1.5 / 5.6 mV |
| held output against 3 × input, p / n | | 0.11 / -0.43 uA | -0.23 / -1.11 uA | 5.06 / 2.09 uA |
| held differential output error after 64 periods | | 0.54 uA | 0.87 uA | 2.97 uA |
| worst held differential error, shares alternating every period, eight samples (memory_hold) | 0.8 uA | 0.58 uA | not run | not run |
| Y - VG at end of hold, p / n | | -6.5 / -4.3 mV | -10.7 / -8.3 mV | -2.4 / 0.4 mV |
| settling to 0.32 uA inside phi1 (memory_step) | 10 ns | 8.84 ns | not reached | not reached |
| overshoot of the tracking output | | 4.7 uA | 9.2 uA | 9.0 uA |
| tracking output at the end of phi1 against its value four periods later | 0.32 uA | 0.11 uA | 0.61 uA | 3.61 uA |
| G slew during the step | | 0.038 V/ns | not run | not run |
| memory loop OTA-A, 46.7 uA (memory_loops) | 50 deg | 61.2 deg, 157 MHz | 54.9 deg, 180 MHz | 49.4 deg, 153 MHz |
| memory loop OTA-B, 20 uA | 50 deg | 69.8 deg, 98 MHz | 61.2 deg, 109 MHz | 64.8 deg, 97 MHz |
| hold loop OTA-A and OTA-B | 50 deg | 78.4 deg, 545 MHz | 80.7 deg, 594 MHz | 98.4 deg, 255 MHz |
| OTA common-mode loop (from step overshoot) | 50 deg | no overshoot | no overshoot | no overshoot |
| Y regulator loop | 50 deg | 68.8 deg, 84 MHz | 72.9 deg, 79 MHz | 67.8 deg, 79 MHz |
| Mr resistance | 30 MOhm | 43 MOhm | 39 MOhm | 50 MOhm |
| Ms overdrive VGS - VT, phi1 | 0.3 V | 0.49 V | 0.33 V | 0.68 V |
| Mt overdrive VGS - VT, phi2 | | 0.45 V | 0.22 V | 0.74 V |
| smallest VDS - VDSAT in OTA-A, sampling | 50 mV | 81 mV (xm4) | 20 mV (xc1) | -184 mV (xm3) |
| VDS - VDSAT of the output cascode | 50 mV | 253 mV | 88 mV | 407 mV |

The common-mode figure is a step estimate, because the common-mode loop closes inside the cell and cannot be probed at a port. No overshoot appears with the loads of OTA-A (0.4 pF and 0.44 pF), which corresponds to more than 75 degrees. With 0.1 pF on both outputs the same step overshot by 37 %, which corresponds to about 33 degrees. The loop is therefore only stable with the memory loads in place.

## Open items

- Settling meets its row at tt only, through the balance of Cm against the load on G. Gate and MIM capacitance move apart over the corners, and memory_step misses at ss_cold (0.61 uA left), ss_hot (1.00 uA) and ff_hot (3.61 uA). The OTA common-mode loop must become fast against the memory loop (about 0.3 mS per output or more) without losing differential gain, so that the loop settles with tau = Cm/gm_MM whatever the balance. The attempts listed below either lowered the differential gain or slowed the loop.
- The held error with alternating full-scale shares is 0.58 uA against its 0.8 uA aim, and it depends on the same balance (1.4 uA with Cm 7 % high).
- A faster memory loop needs Cm and the gate load on G reduced together, so tau = Cm/gm_MM falls. The phase margin at 46.7 uA then limits it: with W12/L0.75 units and Cm = 0.3 pF the crossover rose to 243 MHz and the margin fell to 48 degrees. The loop behaves as if it had a second pole near 275 MHz, most likely the closed hold loop while X and its 30 fF are attached to A. Smaller memory devices would also need the MM/MO matching to be checked again.
- ff_hot fails. With VG at 0.67 V the PMOS cascodes and one input device leave saturation (VDS - VDSAT down to -184 mV), A sits 16 to 52 mV below VG, and the held error is 3 uA. Either VG must rise to about 0.72 V at 125 C, or the PMOS cascode bias must track the pair better at low threshold.
- At ss_cold the common-mode sense tail xc1 has 20 mV of VDS - VDSAT, below the 50 mV rule.
- The Y regulator leaves Y 4 to 11 mV below VG because of its limited gain with small loads.
- memory_hold and memory_loops were run at tt only with Cm = 0.44 pF, and memory_step at all four corners.

## Design failures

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
