# Controller flow

`sh_ctrl` (rtl/sh_ctrl.sv) is placed and routed on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts in `$FLOW_HOME`. Only the design's own configuration lives in the project. Yosys reads the SystemVerilog source through its built-in read_slang (`SYNTH_HDL_FRONTEND = slang`), and every later step is the flow's own. The routed block is then timed again by OpenROAD at four Liberty views, one view per session, with the parasitics extracted by the flow and the same SDC.

| file | contents |
|---|---|
| flow/sh_ctrl/config.mk | design, repair corners, floorplan, placement hooks |
| flow/sh_ctrl/constraint.sdc | clock, derates, port budgets, drivers and loads |
| flow/sh_ctrl/padding.tcl | placement padding of conb_1 |
| flow/sh_ctrl/timing.tcl | timing of the routed block at one Liberty view |
| scripts/flow_sh_ctrl.py | runs the flow and the timing, reads the reports, prints the figures |

`python3 scripts/flow_sh_ctrl.py` (or `make flow`) rebuilds the flow variant from scratch under build/flow, with three threads. The layout is kept as build/flow/results/sky130hd/sh_ctrl/base/6_final.gds and 6_final.odb, and the make log and the timing reports are written to build/flow/run. When SIGNOFF_DIR is set, these logs are copied there with a `flow_` prefix. The option `--no-flow` times the layout already in build/flow without running the flow again. The script exits with status 1 and a reason on stderr if a tool, a Liberty view or a project file is missing, if the flow fails, or if a report section that it reads is missing or cannot be parsed.

## Constraints

All registers are clocked on the falling edge of CLK. Two of them (TRACK and state[0], which reset to 1) are mapped to rising-edge dfstp_1 cells behind a clock inverter, which the clock tree keeps as the inverted branch, so they still act on the falling edge.

| constraint | value | reason |
|---|---|---|
| clock period | 20 ns, 50 % duty | the channel runs at 25 ns, so 25 % of the period is kept as margin |
| clock uncertainty | 0.20 ns setup, 0.05 ns hold | jitter and the skew left after the tree |
| CLK transition | 0.20 ns | the bench clock's edges |
| timing derate | 0.95 early, 1.05 late, cell and net delays | on-chip variation |
| input delay | 4 ns max, 0 ns min, against the rising edge | inputs are taken to change on the rising edge, half a period before the registers take them |
| input driver | sky130_fd_sc_hd__buf_2 | a small standard-cell driver |
| output delay | 0 ns max and min, against the rising edge | TRACK, SEL and STROBE launched on the falling edge must settle within half a period |
| output load | 10 fF on TRACK and SEL, 20 fF on STROBE | a nand2 or buf_2 input with its wire, and a longer wire to the tester |

The output budget counts from the clock edge at the CLK port and not from the mean clock arrival at the registers. The phase generator gates CLK with TRACK as the clock enters the channel, so the latency of this block's clock tree has to be paid out of the half period. TEST_EN, TEST_SIDE and RST_N are asynchronous and pass two-stage synchronisers, and K is read only on entry to a test sequence. Their input delays therefore only bound the wiring.

## Corners

The channel works from 1.7 to 1.9 V and from -40 to 125 C. The kit has no Liberty view at 1.7 V or at 125 C, so the views that bound the range from outside are timed.

| corner | Liberty view | reason |
|---|---|---|
| slow | ss_n40C_1v60 | 0.1 V below the lowest supply, cold |
| slow | ss_100C_1v60 | 0.1 V below the lowest supply, the hottest view present |
| fast | ff_n40C_1v95 | 0.05 V above the highest supply, cold |
| fast | ff_100C_1v95 | 0.05 V above the highest supply, hot |

At 1.60 V the cold view is the slower of the two (setup slack 4.937 against 5.060 ns), because of temperature inversion at low supply, so a view at 125 C is not expected to be the slowest. The 0.1 V taken off the supply adds margin on top. Each printed figure is the worst of the two views of its corner.

The flow itself repairs at two corners (`CORNERS = slow fast`) with ss_n40C_1v60 and ff_n40C_1v95, a hold margin of 0.1 ns and a setup margin of 0.2 ns.

## Results

Figures from `signoff sim signoff/channel.toml flow --out /tmp/flow_work/sim`, which runs `python3 scripts/flow_sh_ctrl.py`:

| figure | value | limit |
|---|---|---|
| violations | 0 | 0 |
| setup_slack_slow_ns | 4.937 | at least 0 |
| hold_slack_slow_ns | 0.490 | at least 0 |
| setup_slack_fast_ns | 5.686 | at least 0 |
| hold_slack_fast_ns | 0.112 | at least 0 |
| derate_pct | 5 | at least 5 |

`violations` is the sum of the routing DRC count (the last DRT-0199 count in the route log, or the entries of 5_route_drc.rpt if there are more), the antenna nets of the last check in the route log (ANT-0002) and the signal nets that have two or more pins and no wire in 6_final.odb. `derate_pct` is the smallest of the early and late cell and net derates, read back from the timer with write_sdc in each timing session.

Slacks at each view:

| view | setup (ns) | hold (ns) |
|---|---|---|
| ss_n40C_1v60 | 4.937 | 0.490 |
| ss_100C_1v60 | 5.060 | 0.492 |
| ff_n40C_1v95 | 5.711 | 0.112 |
| ff_100C_1v95 | 5.686 | 0.127 |

The worst setup path runs from K into hold_log2, with 4 ns of input delay against 10 ns. The worst output path is TRACK, which settles 7.13 ns before the rising edge at ss_n40C_1v60. The worst hold path is the second stage of the TEST_SIDE synchroniser. The setup skew of the clock tree is 0.32 ns at ss_n40C_1v60, between the inverted branch and the falling-edge registers.

| item | value |
|---|---|
| cells, without tap cells | 139 (23 registers) |
| cell area, without tap cells | 1471 um^2 |
| tap cells | 46 |
| die | 68.3 by 68.3 um |
| core utilisation | 45 % |
| flow run time | 133 s (3 threads) |
| timing at four views | 4 s |
| whole `signoff sim` run | 2 min 18 s |

KLayout's DRC deck of the platform (`make drc` with the same DESIGN_CONFIG and WORK_HOME) reports no violation on 6_final.gds. The script does not run it.

## Failures met

| what failed | cause | fix |
|---|---|---|
| removal slack of only 0.051 ns at ss_n40C_1v60, from the reset synchroniser to the reset pins | the flow repaired at ss_100C_1v60, which is not the slowest view at 1.60 V | the slow repair corner is ss_n40C_1v60, and removal slack is now 0.49 ns |
| `make drc` ran the whole flow again | the RTL was newer than the netlist, and the flow follows file times | the script always builds the variant from scratch, so the layout matches the RTL that it read |
| `make lvs` stops in KLayout ("Can't find a value for a R, C or L device" in 6_final_concat.cdl) | the platform's CDL as installed | not fixed, see below |

## Not checked

- LVS of the routed block is not run, because the flow's `make lvs` fails as installed, and Netgen and Magic are not run on it.
- Magic DRC is not run. The KLayout deck was run by hand and is not part of the script.
- Parasitics are nominal at every view. The platform has one OpenRCX rule set, so the flow's single SPEF is used at all four views and no RC corner is applied beyond the 5 % net derate.
- No Liberty view lies at 1.7 V or at 125 C, see Corners.
- The routed netlist is not simulated, and no equivalence check is run between the RTL and the netlist.
- The flow's IR drop and power reports are written but not judged.
