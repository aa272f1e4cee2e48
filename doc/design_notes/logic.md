# Controller, phase generator and test mux

## Controller

`sh_ctrl` (rtl/sh_ctrl.sv) turns the 40 MHz bench clock into the gating and select signals of the channel. Every register is clocked on the falling edge of CLK, so TRACK, STROBE and SEL change only while CLK is low and a phi1 is never cut short.

| port | direction | function |
|---|---|---|
| CLK | in | bench clock, 40 MHz |
| RST_N | in | reset, active low, asserted asynchronously |
| TEST_EN | in | test mode request |
| TEST_SIDE | in | output read in test mode (0: OUTP, 1: OUTN) |
| K[2:0] | in | hold length of 2^K periods |
| TRACK | out | high while phi1 may follow the high phase of CLK |
| STROBE | out | held output ready to be read |
| SEL[1:0] | out | 00: both outputs to the ADC, 01: OUTP to TEST, 10: OUTN to TEST |

In normal mode TRACK is high, so every high phase of CLK becomes a phi1, and SEL is 00. A test request moves the controller through three states.

| state | periods | TRACK | STROBE | SEL |
|---|---|---|---|---|
| NORMAL | while TEST_EN is low | 1 | 0 | 00 |
| SAMPLE | 1 | 1 | 0 | set from TEST_SIDE on entry |
| HOLD | 2^K | 0 | 1 from the second held period (K = 0: the only one) | unchanged |

SEL and K are taken on entry to SAMPLE, one full period before the held phi1 falls, and stay fixed through the hold. At the end of a hold the controller starts another SAMPLE if TEST_EN is still high, and otherwise returns to NORMAL with SEL = 00. TEST_EN and TEST_SIDE pass a two-stage synchronizer, so a test sequence starts three falling edges after TEST_EN rises, and TEST_EN must be low two periods before the end of a hold for that hold to be the last.

A low RST_N clears every register at once, without a clock, and the outputs take their normal-mode values (TRACK = 1, STROBE = 0, SEL = 00). The release of RST_N is not timed against CLK, so it passes a two-stage synchronizer (reset_sync) before it reaches the other registers. These leave reset at the second falling edge after RST_N rises, and the third falling edge is the first that can change the state. A TEST_EN that is already high at the release therefore starts a test sequence at the fifth falling edge.

| register | bits | reset value | function |
|---|---|---|---|
| reset_sync | 2 | 00 | release synchronizer, cleared by RST_N |
| enable_sync, side_sync | 2 each | 00 | synchronizers of TEST_EN and TEST_SIDE |
| state | 2 | NORMAL | NORMAL, SAMPLE, HOLD |
| count | 7 | 0 | held periods |
| hold_log2 | 3 | 0 | K taken on entry to SAMPLE |
| TRACK, STROBE, SEL | 1, 1, 2 | 1, 0, 00 | outputs |

Every register except reset_sync is cleared by the output of the second synchronizer stage. A directed Icarus run was read for K = 2 (TRACK low for 100 ns, STROBE over the last three held periods, SEL = 01 one period before the held sample), for K = 0 with TEST_SIDE = 1 (repeated one-period holds, SEL = 10) and for K = 7 (128 held periods, STROBE in 127). Yosys (read_slang, generic synth) maps the controller to 23 falling-edge flip-flops, and read_slang reports no warning. The OpenROAD flow is not written yet.

## Controller testbenches

Two Icarus testbenches in benches/logic check the controller. `python3 scripts/logic_bench.py` compiles each of them with rtl/sh_ctrl.sv (`iverilog -g2012`) and runs it with vvp, and the signoff bench `logic` runs the same script. The script fails when iverilog or vvp is missing, when a compile or a run fails or times out, and when a testbench does not print its result line exactly once.

`sh_ctrl_tb` runs the controller beside `sh_ctrl_reference`, a cycle-level model written from the state table above, and compares TRACK, STROBE and SEL with the model in the middle of every clock period and 1 ns after every reset assertion. An unknown output bit counts as a mismatch. Inputs change at random points of a period, never on a clock edge, and the random draws use the fixed seed 7.

| part | stimulus |
|---|---|
| directed | one test hold for every K and both TEST_SIDE values, with K and TEST_SIDE changed and TEST_EN dropped inside the hold |
| TEST_EN in a hold | dropped and raised again inside one hold of 32 periods |
| back to back | 40 holds with TEST_EN held high, K (0 to 5) and TEST_SIDE changed inside each |
| reset | asserted inside a hold, released in mid-period and 0.2 ns before a falling edge |
| random | 4000 periods of random TEST_EN, TEST_SIDE and K changes with an occasional reset pulse |

A case that the stimulus did not reach (a hold for one K and side, or TEST_EN dropped, TEST_EN raised or reset asserted inside a hold) also counts as a failure. The testbench stops itself after 20000 clock periods and needs about 5400.

`sh_ctrl_reset_tb` starts with every input unknown, CLK included, and asserts RST_N before the clock runs. It counts the output bits that are x or z 0.5 ns after the assertion, after the first and third falling edges in reset with the inputs still unknown, at the release, after each of the three falling edges that follow it, and over a test hold and the return to normal mode. The inputs are known from the release on.

Results of `signoff sim signoff/channel.toml logic`:

| figure | result | limit |
|---|---|---|
| failures | 0 | 0 |
| reset_unknowns | 0 | 0 |

With the planted fault tests/faults/hold_count_one_late.patch (the end of a hold compared with 2^K instead of 2^K - 1) the same run reports 3968 failures.

## Phase generator

`phase_gen` (cells/phase_gen.sp) is built from sky130_fd_sc_hd cells. CLK gated by TRACK (nand2_1) feeds a non-overlap latch of two nor2_1 gates, each driving a buf_2, and each driven phase returns to the other gate through two dlygate4sd3_1 stages. The phi1 input of the latch is delayed by the same two stages, so both edges of phi1 shift by the same amount and phi1 keeps nearly the full 12.5 ns high phase at every corner, while the feedback sets both gaps. With TRACK low, phi1 stays low and phi2 stays high without a toggle. SEL0 and SEL1 are buffered (buf_2) into SELP and SELN.

| port | level | function |
|---|---|---|
| VDD, VSS | 1.7 to 1.9 V, 0 V | supply |
| CLK | 0 to VDD, 200 ps edges | bench clock |
| TRACK, SEL0, SEL1 | 0 to VDD | from `sh_ctrl` (TRACK, SEL[0], SEL[1]) |
| PHI1 | 0 to VDD | gates of the two sampling switches Ms |
| PHI2 | 0 to VDD | gates of the two hold switches Mt |
| SELP, SELN | 0 to VDD | selects of the test mux |

phi1 falls 0.85 to 1.06 ns after CLK falls (ff_hot to tt), so the sampling instant follows the falling clock edge by that much with the kit's cells simulated from their plain netlists. Those netlists carry no junction areas and no internal wiring, and the drawn cells are slower, so the sampling instant comes later than these figures say. The supply current is dynamic only, 10 uA at tt.

Results of `logic_phases` (each phase loaded by two LVT switch gates, w=1 l=0.15, and 10 fF):

| corner | phi1_width_ns | gap_rise_ns | gap_fall_ns | idd_ua |
|---|---|---|---|---|
| tt | 12.26 | 1.01 | 1.01 | 10.1 |
| ss_cold | 12.10 | 0.93 | 0.93 | 9.5 |
| ss_hot | 12.09 | 1.02 | 1.02 | 14.9 |
| ff_hot | 12.30 | 0.80 | 0.80 | 11.5 |

The limits are phi1 at least 11 ns and both gaps at least 0.5 ns. The slower drawn cells lengthen the gaps and leave the phi1 width nearly unchanged, because both phi1 edges move together.

## Co-simulation

The controller runs inside ngspice as a d_cosim instance with `simulation="ivlng"`. `scripts/build_sh_ctrl.sh` compiles it with `iverilog -g2012` into `build/sh_ctrl.vvp`, and a deck loads it as `sim_args=["$ROOT/build/sh_ctrl.vvp"]`. The signoff tool replaces `$ROOT` with the project root. A plain ngspice run needs the same replacement (for example with sed), because ngspice does not expand it.

The instance takes one input vector and one output vector, in port order with buses most significant bit first:

    actrl [clk_d reset_d test_en_d side_d k2_d k1_d k0_d] [track_d strobe_d sel1_d sel0_d] controller

The module's timescale is 1 ns / 1 ps. Delays are set explicitly: 10 ps in the adc_bridge, 100 ps in d_cosim (clock to output) and 100 ps edges in the dac_bridge, and TRACK crosses mid-supply 0.16 ns after CLK falls, as these add up to. In the co-simulation a reset held low from time 0 takes effect only at the first falling clock edge, and TRACK is low (no phi1) during the first clock pulse. The channel decks release RST_N at 30 ns and raise TEST_EN no earlier than 110 ns, after the synchronized release (64.6 ns), so the synchronizer moves no event of their runs. `scripts/block_run.py` replaces `$ROOT` in a block testbench as signoff does.

Results of `logic_cosim` (normal mode, then one test hold with K = 2 and TEST_SIDE = 0):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| held_periods | 4 | 4 | 4 | 4 |
| phi2_toggles_in_hold | 0 | 0 | 0 | 0 |
| phi2_high_ns | 110.7 | 111.0 | 110.9 | 111.1 |
| strobe_seen | 1 | 1 | 1 | 1 |
| strobe_outside_hold | 0 | 0 | 0 | 0 |
| sel_code_in_hold | 1 | 1 | 1 | 1 |
| sel_code_normal | 0 | 0 | 0 | 0 |
| select_lead_ns | 25.8 | 25.6 | 25.7 | 25.6 |
| edges_with_clk_high | 0 | 0 | 0 | 0 |
| held_phi1_width_ns | 12.26 | 12.10 | 12.09 | 12.30 |

select_lead_ns is the time from SELP rising to the fall of the held phi1, and edges_with_clk_high counts TRACK and SEL edges while CLK is high.

With the reset synchronizer in place, logic_cosim at tt and `signoff sim signoff/channel.toml function --corner tt` gave the same figures as before it (held_error_ua 0.198, phi1_width_ns 12.17).

## Test mux

`test_mux` (cells/test_mux.sp) switches gates, never the output current. Each output has two LVT cascodes (nfet_01v8_lvt, w=20 l=0.5) with their sources on the Y node, one draining into the ADC pin and one into TEST. A transmission gate (nfet w=1, pfet w=2, l=0.15) connects the selected cascode gate to the regulator output, and an NMOS pull-down (w=0.42) holds the deselected gate at VSS. Two inverters inside the mux make the complements of SELP and SELN.

| port | level | function |
|---|---|---|
| YOUTP, YOUTN | VG, 0.55 V (at most 0.60 V at ss_cold) | Y nodes of the output copies for OUTP and OUTN |
| RGOUTP, RGOUTN | 1.22 to 1.41 V | regulator outputs |
| ADCP, ADCN | 0.79 to 1.33 V while carrying current | ADC input stages |
| TEST | about 0.86 V at 140 uA | test pad |
| SELP, SELN | 0 to VDD | from `phase_gen` |

The cascode gate sits one VGS above Y, and that VGS includes the body effect at VSB = VG. Each regulator must therefore drive its gate up to 1.41 V at ss_cold (140 uA, Y at 0.60 V, VDD 1.7 V), which is above the 1.0 to 1.2 V assumed for the regulator. The static supply current is below 0.4 nA at every corner.

Results of `logic_mux` (140 uA on output P, 60 uA on output N, ADC load and tester model of the plan, regulator stand-ins of gain 100):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| SEL 00: ADCP, ADCN, TEST (uA) | 140, 60, 0.000 | 140, 60, 0.000 | 140, 60, 0.000 | 140, 60, 0.000 |
| SEL 01: ADCP, ADCN, TEST (uA) | 0.000, 60, 140 | 0.000, 60, 140 | 0.000, 60, 140 | 0.000, 60, 140 |
| SEL 10: ADCP, ADCN, TEST (uA) | 140, 0.000, 60 | 140, 0.000, 60 | 140, 0.000, 60 | 140, 0.000, 60 |
| test_leak_na (two deselected cascodes) | 0.002 | 0.002 | 0.43 | 0.43 |
| adcp_leak_na (one deselected cascode) | 0.002 | 0.001 | 0.22 | 0.22 |
| margin_y06_mv (Y at 0.60 V, 140 uA) | 293 | 64 | 176 | 538 |
| cascode_margin_mv (worst selected cascode) | 173 | 64 | 125 | 129 |
| rgoutp_y06_v | 1.35 | 1.41 | 1.35 | 1.29 |

The cascode margin is VDS - VDSAT of the selected cascode, and the limit is 50 mV at ss_cold. Leakage at 125 C is the drain junction of the deselected cascodes. It flows from the pad to VSS and adds to the TEST reading, not to node A.

## Design failures

| what failed | cause | fix |
|---|---|---|
| cascode margin 39 mV at ss_cold with w=10 l=0.5 | VDSAT 0.16 V at 140 uA against 0.20 V of VDS (Y 0.60 V, ADC pin 0.79 V) | w=20 l=0.5, VDSAT 0.12 V, margin 64 mV |
| gaps of 0.49 ns at ff_hot with one delay stage in the feedback | dlygate4sd3_1 gives only about 0.3 ns when hot and fast | two stages, 0.80 ns |
| logic_cosim counted five held periods | TRACK is low during the clock pulse before the first falling edge | clock pulses are counted from the end of reset |
| logic_cosim counted two phi2 toggles in the hold | the window included the phi2 edges of the gaps | the window runs from phi2 rising to phi2 falling |
| first logic_phases and logic_mux runs printed -1 | `{vdd}` is not defined in a control block, and `alter` took a vector from an older plot | the supply is read from v(vdd) and passed as a control variable |
| logic_cosim through block_run.py printed -1 (`$root/build/sh_ctrl.vvp: Unable to open input file`) | block_run.py passed `$ROOT` to ngspice, which does not expand it | block_run.py replaces `$ROOT` with the project root |
| first sh_ctrl_tb run failed once, STROBE unknown at 12.5 ns | RST_N was low from its declaration, which gives no falling edge, so the asynchronous reset never acted | the testbench drives RST_N low at 1 ns |

## Not done

The switching transient of the mux (the Y disturbance when SEL changes) and the mux with its real regulator were not simulated. No run was made under mismatch. The controller has not been through the OpenROAD flow.
