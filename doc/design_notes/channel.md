# Channel and bias

## Design

The channel top (`cells/channel.sp`) wires the blocks as the architecture describes. `channel_core` holds every block and brings out both ends of each loop that a testbench must break (OTA-M outputs to the common-gate gates, OTA-A/B outputs to G and to the Cm plates) and the reference inputs of OTA-A and OTA-B. `channel` joins each pair, so the product netlist has no probe element in it.

The bias block takes the 20 uA bench reference into a cascoded NMOS diode and mirrors it through a cascoded LVT PMOS reference to five 20 uA outputs, one per block. The cascode biases come from quarter-size diodes fed by a plain mirror off IREF, so the tree starts without a start-up circuit. VG is 20 uA into res_high_po (0.60 V at tt, rising with temperature as OTA-A/B need). VINREF is 20 uA into res_high_po stacked on an LVT NMOS diode, whose temperature coefficients nearly cancel. VGX is a two-stage buffer of VG with a 100 uA PMOS source and an NMOS sink of several hundred uA.

| figure (benches/blocks/bias_op.sp) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VG (V) | 0.602 | 0.643 | 0.701 | 0.568 |
| VINREF (V) | 1.154 | 1.251 | 1.222 | 1.053 |
| VGX - VG at tt (mV) | 0.8 | | | |
| bias outputs (uA) | 19.97 to 20.09 | | | |
| supply current (uA) | 340 | 339 | 335 | 342 |

The corner columns are from the same testbench with VINREF and VG only. The bias block draws 340 uA against 250 uA in the plan, mostly for the 100 uA VGX source.

## Open points

- VINREF spreads from 1.05 V (ff_hot) to 1.25 V (ss_cold) because the poly and the LVT diode move the same way with process. The input stage works from 1.10 to 1.18 V (see the input stage note).
- VG at ss_cold is 0.64 V, above the 0.60 V needed for 0.3 V of switch overdrive, and at ff_hot 0.57 V, below the 0.72 V that OTA-A's output room needs. A reference that tracks both ends is part of the corner work.
- The stability of the VGX buffer is shown only by its settled transient in the channel runs, not by a loop-gain run.

## Design failures

| failure | cause | fix |
|---|---|---|
| Every bias output at zero | The NMOS cascode bias was fed from the PMOS side and the PMOS reference from the cascoded NMOS side, so the all-off state was stable | The vbpc branch is a plain mirror off IREF, and vbnc is mirrored from the vbpc diode |
| VGX at the supply rail | The pair inputs of the VGX buffer were swapped, so the loop was positive | VGX goes to the diode side of the first-stage mirror |
| PMOS mirror outputs at 18 uA and VG at 0.2 V | pfet_01v8 at W/L of 4 needs about 1.4 V of VSG at 20 uA, so the mirror devices sat in triode | The bias PMOS devices are pfet_01v8_lvt of W/L 10 |
| Output common mode 92.6 uA instead of 100 uA in the first channel run | The bias outputs gave 19.2 uA, because the reference diode sat at a different VDS from the mirror outputs, and the input stage tails scale with it | The reference diode is cascoded like the outputs, which gives 20.0 uA |
| VINREF from poly alone rose from 1.10 V (ff_hot) to 1.31 V (ss_hot) | res_high_po has a temperature coefficient near +0.6 mV/K at this level and moves with process | Poly stacked on an LVT diode, which cancels most of the temperature term. The process spread is still open |
| Held error 5.1 uA in the first function run at tt | The memory loop had not settled when phi1 fell (see the memory note), and X swung by about 140 mV in hold when the next input level arrived. The swing reaches G through the drain-gate capacitance of MM, and G is an integrator output that keeps the charge | Cm went to 0.44 pF in the memory, and RX to 0.8 kOhm with Mt at W3, so X swings about 35 mV. The error fell to 1.64 and then to 0.86 uA |
| Start-up testbench still running after 14 minutes | The copy started with its state nodes above an unpowered rail forward-biased junctions everywhere, and a print step of 50 ps also limits ngspice's largest time step | The copy started high gets its supply from the first instant, and the testbench uses 0.2 ns and 2.5 us, since its figure is read in microseconds |
| The loops testbench measured only half its loops | A control block does not expand `{vdd}`, and ngspice has no two-argument `min` | The supply is read from the operating point into a variable, and the worst margin is taken with `if` |
| Start-up run with every state node and reference at VDD never finished | With VG, VGX and VINREF started at VDD together with G, the Cm plates and A, ngspice's time step collapses within the first 40 ns. Either group alone runs normally | Open. The startup testbench starts the state nodes at VDD with the references free, and the full case is listed |
| Start-up run at ss_hot stops at 2 ps | The copy started high reports a time step too small at the body node of an OTA-B PMOS cascode | Open, listed with the start-up row |
| The second polarity of the droop_offset testbench ran with the controller idle | The Icarus run behind d_cosim cannot be reused after `reset` in the same ngspice process | Both polarities run as two copies of the channel under one controller in one transient |
| droop_offset is 3.0 uA at tt and 29 uA at ff_hot with opposite three-sigma OTA offsets (13.2 mV) | Mr carries the OTA offset divided by about 40 MOhm, about 0.33 nA on each A, above the 0.2 nA leakage budget; at ff_hot the channel already fails without offsets because of VG | Open: less OTA offset or a higher Mr, and the VG reference, in the corner work |
