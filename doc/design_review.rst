Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each finding below was shown with a failing case worked by hand. The plan was fixed before the first cut was drawn up. A second reading of the fixed plan added cases S1 to S5. In the first two tables the last column gives what the covering run showed on the schematic at tt, from ``signoff sim signoff/channel.toml BENCH --corner tt`` unless it names a block testbench, when those findings were closed; runs that then waited for the corner work are marked as such. The third and fourth tables give the figures of ``signoff run signoff/channel.toml`` on the revision that closed the corners, before the OTA-M change of E3, with the core simulated from its extracted layout, at tt, ss_cold, ss_hot and ff_hot in that order, unless they name a block testbench.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - R1
     - The memory loop was positive feedback in one phase, whichever OTA input A used.
     - blocking
     - OTA-A/B are fully differential. The output in phase with A drives G, and Cm runs from the opposite output back to A.
     - loops (phi1 loop broken at G, hold loop broken at the Cm plate), memory_hold block testbench
     - Both loops have a positive loop gain at DC, and the worse of them keeps 64.7 degrees at tt (loops). G moved by 0.08 and 0.23 mV over 64 held periods (memory_hold).
   * - R2
     - The 10 ns settling row could not be met with Cm = 1 pF.
     - blocking
     - Cm is 0.25 pF. Note that the loop integrates mostly on the gate capacitance of MM and MO, so the memory device size sets tau_mem.
     - step, function
     - Settling is 11.2 ns at tt, and still listed as unmet. The held error with the input alternating between ±80 uA is 0.86 uA (function).
   * - R3
     - A single-pole OTA-M cannot speed up the 1 pF input node, and the split's gate area loads it.
     - blocking
     - OTA-M is a wideband stage with a flat gain of about 3.4 and a follower level shift to the common-gate gates.
     - input_loops and input_step block testbenches, step, offset
     - tau_in is 0.21 ns and the K' current settles within 0.1 uA in 3.3 ns (input_step). In the whole channel (step, IN recorded) the differential input voltage moves from +23.9 to -23.9 mV with 5.7 mV of overshoot. The offset sigma is 3.3 uA, not met yet.
   * - R4
     - RX in the sampling loop put a slow pole on X and turned OTA-A offset into held current.
     - blocking
     - RX is connected through Mt in phi2 only.
     - loops, step, offset
     - RX is absent from the phi1 loop by construction. Margins are listed under R1.
   * - R5
     - HD3 was budgeted without the signal-dependent loop delay.
     - serious
     - The budget carries tau(I), and the model will take tau(I) from block simulations.
     - hd3, model (not built yet)
     - -64.9 dBc at tt. The model and its agreement row are not built yet.
   * - R6
     - The step testbench compared the tracking output with a held value that includes the pedestal.
     - serious
     - Settling is measured inside phi1 against the tracking output just before phi1 falls four periods later.
     - step, and the post-processing tests in tests/test_post.py
     - Implemented in ``zvs.post.figures_step``.
   * - R7
     - VG at 0.75 V left the switches and OTA-A without headroom at ss_cold.
     - serious
     - VG is set per corner below the 0.75 V cap.
     - bias, memory_hold operating point
     - VG is 0.60 V at tt. The bias block gives 0.64 V at ss_cold, above the 0.60 V design target, so this case waits for the corner work.
   * - R8
     - A transmission gate in the output current path has no headroom at ss_cold.
     - serious
     - The mux switches the gates of two LVT cascodes per output.
     - logic_mux block testbench
     - The selected cascode keeps 173 mV of VDS - VDSAT at tt and 64 mV at ss_cold.
   * - R9
     - RX returning into an unbuffered VG could latch start-up.
     - serious
     - RX returns to VGX, a buffer of VG.
     - startup, with the state nodes of one copy started at VSS and of another at VDD
     - 0.37 us at tt. At ss_hot the copy started high stops on a time step too small, and with VG, VGX and VINREF also started at VDD the time step collapses, so both are listed as open.
   * - R10
     - The settling budget had no slew term.
     - serious
     - OTA-A/B tails are 160 uA, and G slew is checked in the step testbench.
     - step (G recorded), memory_step block testbench
     - G moves 60 mV at no more than 0.043 V/ns in the whole channel, so the step is not slew-limited.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - S1
     - The phi1/phi2 gap came from gate delays that no testbench simulated, so an overlap would go unseen.
     - serious
     - The controller makes only TRACK. The non-overlap generator is built from kit cells inside the channel, and the function testbench measures the phi1 width and both gaps at every corner.
     - function (rows phi1_width and phase_gap), logic_phases block testbench
     - phi1 is 12.2 ns and the smallest gap 1.06 ns at tt.
   * - S2
     - phi2 was undefined during a test-mode hold, and the droop testbench kept the input at the sampled value.
     - serious
     - phi2 stays high for the whole test hold (TRACK low gates phi1 only). The droop testbench reverses the input after the held sample.
     - droop, logic_cosim block testbench
     - No phi2 edge inside the hold (logic_cosim). Droop is 0.09 uA at ss_hot and 22 uA at ff_hot, listed as unmet.
   * - S3
     - The droop row ran without OTA offset across Mr.
     - serious
     - Opposite three-sigma offsets (13.2 mV, from a 30-sample mismatch run of ota_ab alone) are applied to OTA-A and OTA-B in both polarities, in a row of the project's own.
     - droop_offset
     - 0.80 uA at ss_hot and 29 uA at ff_hot, listed as unmet.
   * - S4
     - The MO/MM matching area loads OTA-A beyond the settling and margin budgets.
     - serious
     - OTA-A's loaded pole is part of the memory loop analysis. The memory devices are sized for speed in this cut, and matching is left to the corner and mismatch work.
     - step, loops, offset
     - Settling and offset are both listed as unmet.
   * - S5
     - Nothing let the tester choose which output reaches the single TEST pad.
     - serious
     - sh_ctrl has a TEST_SIDE input. SEL = 01 routes OUTP to TEST and 10 routes OUTN. SEL changes one period before the held sample is taken.
     - logic_cosim block testbench, logic_mux block testbench
     - sel_code_in_hold = 1 with TEST_SIDE low. The mux routes each output alone for codes 01 and 10.

Corner-closing review
---------------------

Findings C1 to C8 were read from the netlists, the design notes and the waveforms of the first cut's clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - C1
     - VG was 20 uA into poly, 0.64 V at ss_cold and 0.57 V at ff_hot, where OTA-A/B's PMOS cascodes and an input device left saturation, A sat up to 52 mV off VG and the memory loop of the side at 20 uA never reached a loop gain of one. VINREF spread 1.05 to 1.25 V against a 1.10 to 1.18 V window.
     - blocking
     - OTA-A/B became folded cascodes, whose output range does not depend on VG, with the PMOS cascode gate from a standard-VT diode at the cascodes' density. VG is 20 uA into 26 kOhm of poly. VINREF is the VSG of a pfet_01v8 split replica plus 0.13 V. Project rows headroom (at least 50 mV over every OTA-A/B device, both phases, both ends of the range) and ms_overdrive (at least 0.3 V).
     - headroom, bias, the input_window block testbench, make crossings
     - Headroom 92.2, 84.4, 68.1 and 105.3 mV; Ms overdrive 0.573, 0.321, 0.422 and 0.853 V; VG 0.520, 0.556, 0.606 and 0.491 V; VINREF 1.335, 1.439, 1.236 and 1.181 V, inside the input stage's window at every corner and crossing (input_window). At the crossings ff_hot_lv and fs one OTA-B cascode keeps only 22 and 42 mV (core_op on the extracted core), listed in signoff/pending.
   * - C2
     - The memory loop settled only on a balance of Cm against the gate load on G, which MIM and gate capacitance do not keep over the corners; the step overshot by 3.3 uA and settled in 11.2 ns.
     - blocking
     - Both options were studied on core_loops and core_step at four corners with Cm moved 10 % either way (core note, study of the two options). Equal loads with a slow common-mode loop gave 4 to 24 degrees at tt and never settled. The common-mode loop was made faster than the memory loop instead: the sense node drives the controlled sinks directly, with no error amplifier.
     - core_loops and core_step at four corners and Cm ±10 %, step, loops
     - In the study every case settled inside phi1 and the lowest margin was 48.3 degrees (ff_hot, Cm 10 % low). Settling 7.06, 7.63, 7.68 and 8.98 ns; the common-mode loops keep 79.8 to 86.4 degrees.
   * - C3
     - The OTA-A/B common-mode loops, the VGX buffer and the Y regulators had no loop-gain run in the channel.
     - serious
     - channel_core brings out the sense nodes (CMSA, CMSB), the regulator outputs (RGP, RGN) and VGX as loop breaks, and each loop has a row of at least 50 degrees at every corner.
     - loops (rows pm_ota_a_cm, pm_ota_b_cm, pm_regulator_p, pm_regulator_n, pm_vgx)
     - OTA-A common mode 80.3, 79.8, 83.3 and 86.3 degrees (OTA-B within 0.1 degree); regulator p 78.7, 80.8, 59.8 and 75.3 (n within 0.4); VGX 81.9, 84.3, 84.1 and 81.2.
   * - C4
     - In phi1 both the memory loop and the Cm loop are closed, but loops broke only G in phi1 and only the Cm plate in hold.
     - serious
     - loops also breaks the Cm plate in phi1, and pm_ota_a and pm_ota_b are the worst of all breaks of each OTA.
     - loops
     - The Cm-plate break in phi1 is the worst break at every corner: OTA-A 53.7, 54.4, 55.3 and 52.9 degrees, OTA-B 53.8, 54.4, 55.4 and 53.0. The memory loop (G broken) keeps 65.3, 76.4, 68.1 and 53.9 degrees on side p.
   * - C5
     - ota_ab put m= on kit devices, whose subcircuits keep mult at 1, so each group had the sigma of one unit and the OTA offset used by droop_offset was overstated.
     - serious
     - No instance in cells/ carries m=: matched devices are repeated instances or one wider device. The OTA offset was measured again on the new core (core_mismatch, 30 seeds, pooled sigma 4.2 mV), and droop_offset applies three times that, 12.5 mV, in opposite directions.
     - core_mismatch block testbench, droop_offset
     - droop_offset 0.34 uA at ss_hot and 0.68 uA at ff_hot.
   * - C6
     - Offset sigma was 3.3 uA with no split by contributor, and the split units were pfet_01v8_lvt.
     - serious
     - The split moved to pfet_01v8 W16/L0.75, and the memory units got source degeneration. The contributions were measured by threshold sensitivities and by seeds (input_offset, core_contrib, core_mismatch), and the table is in the channel note.
     - offset (30 samples at tt), input_offset, core_contrib and core_mismatch block testbenches
     - Sigma 1.92 uA over 30 samples, met. The split (1.74 uA differential) and MM (1.35 uA) dominate; MO gives 0.78, the regulators 0.11 and the OTAs 0.05 uA.
   * - C7
     - The loops run at ff_hot and the start-up run at ss_hot gave no value, and the start-up case with VG, VGX and VINREF at VDD did not run.
     - serious
     - The loops run gives values once the core works at ff_hot (C1). The startup testbench starts its second copy with every state node and VG, VGX and VINREF at VDD, and drops uic, so that the operating point holds those nodes and finds every other node consistent with them; with uic the runs at tt and ff_hot did not finish in 30 minutes, the copy started high stuck near 2.5 ps at tt.
     - loops, startup
     - Every run gives a value. Start-up 0.466, 0.591, 0.491 and 0.441 us, the worse of the copy started low and the copy started high.
   * - C8
     - The input stage added about 3.3 ns before the memory loop started, with no budget of its own.
     - serious
     - The budgets are input to 0.1 % in 2.5 ns with the split's Cgs/gm at most 0.4 ns, and tau_mem at most 1.1 ns at the low-current end. The split's Cgs/gm is 0.23 to 0.29 ns (input_dc).
     - step, which records both parts (kprime_settling_ns and settling_ns), and the input_step block testbench
     - In the channel the K' difference settles to 0.1 % in 3.50, 3.98, 4.51 and 4.10 ns, over its 2.5 ns budget at every corner (with ideal X nodes, input_step gives 2.2 to 3.1 ns, input note). The whole channel settles in 7.06, 7.63, 7.68 and 8.98 ns, inside the 10 ns row, so the memory loop takes the rest within its budget.

Reviewers' cases for the corner closing
---------------------------------------

Cases D1 to D5 came with the plan for the corner closing, each with a failing case worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - D1
     - A replica gate load on the Cm side slows the hold loop below the memory loop.
     - blocking
     - No replica load: the two options were costed and studied (C2), and the faster common-mode loop was taken. pm_ota_a and pm_ota_b include the Cm-plate break in phi1 (C4).
     - core_loops and core_step at four corners with Cm ±10 %, loops
     - The hold loop crosses at 358, 400, 278 and 308 MHz and the memory loop of side p at 188, 188, 136 and 177 MHz, a ratio of 1.7 to 2.1 rather than three; the worst margins are 52.9 to 55.3 degrees.
   * - D2
     - Cutting Cm for tau_mem at most 1.1 ns pushes the memory loop into its second pole.
     - blocking
     - Cm went from 0.44 pF to 0.13 pF only after the second pole moved up: degenerated memory units with a sixth of the gate area, a W32/L0.35 input pair and a common-mode loop above the memory loop (core note). The hold loop is short of 600 MHz (D1).
     - loops, step
     - Settling 7.06 to 8.98 ns with margins of 52.9 to 55.3 degrees. The OTAs' added current is counted in the supply row: 1.79 mA at tt.
   * - D3
     - The split's offset share cannot be met with LVT PMOS units without losing settling.
     - blocking
     - Split units in pfet_01v8 W16/L0.75, with VINREF and the tail absorbing the larger VSG (C1). The split's share is still 1.23 uA per side against 0.9 uA, because a longer unit costs K' settling.
     - offset, input_offset block testbench, step
     - Split 1.74 uA of the 1.92 uA channel sigma (differential); channel settling 7.06 to 8.98 ns.
   * - D4
     - The MO/MM share of 0.6 uA per side needs a gate area that no OTA current can drive.
     - blocking
     - MO/MM degenerated instead of enlarged: each W5.6/L0.5 unit has 3.1 kOhm in its source, which halves the threshold term at a sixth of the first cut's gate capacitance. No rotation of memory roles.
     - offset, core_contrib and core_mismatch block testbenches, function, hd3
     - MM and MO give 1.35 and 0.78 uA (differential, 1.1 uA per side together, the budget). Function 0.198, 0.368, 0.651 and 0.214 uA; HD3 -73.2, -72.8, -70.6 and -72.4 dBc.
   * - D5
     - No threshold-referenced VG fits the window, and 0.60 V at ss_cold misses the switch overdrive rule.
     - blocking
     - OTA-A/B's PMOS cascode gate is biased from a diode at the cascodes' density, and the folded OTAs take their output range from the supply, so VG is one poly reference near 0.52 V at tt.
     - headroom, bias, make crossings
     - VG 0.556 V at ss_cold with 0.321 V of Ms overdrive; headroom at least 68.1 mV at the four corners. The resistor crossings put VG at 0.419 and 0.653 V, where the extracted core still keeps 84 and 22 mV of headroom and 0.674 and 0.478 V of overdrive (C1).

Model and controller review
---------------------------

Findings E1 to E7 were read from the model's first fit, the controller's RTL and the flow's reports. Unless a block testbench or a ``signoff sim`` run is named, the result column gives the figures of ``signoff run signoff/channel.toml`` on this revision at tt, ss_cold, ss_hot and ff_hot, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - E1
     - RST_N was released asynchronously, so a release near a falling CLK edge could leave the state register metastable.
     - major
     - Reset is asserted asynchronously and released through a two-stage synchroniser on the falling edge.
     - logic (sh_ctrl_tb with reset inside a hold, sh_ctrl_reset_tb from unknown inputs), planted fault hold_count_one_late
     - failures = 0 and reset_unknowns = 0. The RTL without the synchroniser gives 54 failures in the same testbench, and the planted fault 3968.
   * - E2
     - The plan's noise estimate, kT/C of Cm through the copies, leaves out the OTA and bias noise that the memory loop carries to the gates and the switch freezes.
     - minor
     - None in this revision. The model integrates the gate noise of the sample phase from .noise and prints the kT/C part beside it. Four attempts are in the model note.
     - model (noise_ua_rms, noise_ktc_ua_rms)
     - 0.74 uA against 0.11 uA of kT/C at tt. The stretch row model_noise is missed and listed in signoff/pending.
   * - E3
     - HD3 was budgeted to the memory loop's tau(I), but the input stage's delay spreads over the share as much (0.90 to 0.30 ns between 20 and 47 uA of memory current against 1.10 to 0.91 ns for the memory loop), and the static transfer alone gives only -87.5 dBc.
     - minor
     - OTA-M's load resistors doubled to 8.8 kOhm, which doubles its flat gain and shortens the input delay.
     - model (hd3_model_dbc), hd3, input_loops block testbench
     - Model -72.4 dBc at tt, which meets the stretch row model_hd3 (-72 dBc). Transistor HD3 -74.6, -73.6, -71.7 and -74.0 dBc, against -73.2, -72.8, -70.6 and -72.4 dBc before.
   * - E4
     - The doubled OTA-M gain raises the input loop's crossover and rings the K' current.
     - minor
     - Accepted, because the rows keep their margin and the channel settles sooner at the output.
     - loops, step, input_step and input_loops block testbenches at eight corners
     - OTA-M margin 68.0, 60.5, 68.5 and 80.0 degrees, at least 55.7 degrees at the crossings (input_loops). Settling 7.05, 7.40, 7.32 and 8.84 ns. The K' difference reaches 0.1 % in 4.37 to 5.48 ns against 3.50 to 4.51 ns before, listed with the plan's 2.5 ns budget in signoff/pending.
   * - E5
     - The ramp row reads mostly the delay building up: the first sample is taken as the ramp starts and carries no lag, while every later one lags by tau di/dt.
     - minor
     - None to the row, which stays as the specification's bench defines it. The model prints the same figure with the same onset.
     - model (linearity_ua), ramp
     - The model gives 0.150 uA at tt against 0.142 uA from the transistors, and 0.010 uA for a ramp already running at the first sample.
   * - E6
     - The phase generator gates CLK with TRACK, so TRACK and SEL launched on the falling edge must settle before the next rising edge, not within a whole period.
     - major
     - The flow's SDC gives TRACK, SEL and STROBE half a period, counted from the clock edge at the port, at a 20 ns clock against the channel's 25 ns, with a 5 % derate.
     - flow
     - No violation. Setup slack 4.94 ns slow and 5.69 ns fast, hold slack 0.49 and 0.11 ns, TRACK settled 7.13 ns before the rising edge at the slow view.
   * - E7
     - A circuit slip in the split (the K' unit of one side at L 0.5 um) would change the channel's gain while the model, fitted to the same netlist, followed it and still agreed with the transistors on HD3.
     - minor
     - The project's row model_held_error holds the model's static held error to the whole-channel function limit (3.2 uA) at every corner.
     - model, planted fault kprime_unit_short
     - 0.068 uA at tt. With the fault the model's held error is 52 uA at ss_cold (``signoff sim`` on a patched copy).


Review of the specification as built
------------------------------------

Findings G1 to G5 were read from the clean-clone run of the built specification, a 300-sample offset run and the testbenches themselves. The result column names the run that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - G1
     - The offset row was met on its 30 seeds only. Over 300 seeds the drawn design gives 2.43 uA, as the contributor sums (2.17 to 2.36 uA) predicted.
     - blocking
     - The row takes 100 samples. A study of the split and the memory units by contributor, settling and margin, and attempts in the channel with the core drawn and extracted (design note Offset). The split units are L 1.0 um with 6.7 uA into each X from a copy of the tail, the memory units 1.5 times their area, and OTA-A and OTA-B 1.5 times their width and current so that the hold loop keeps pace.
     - offset (100 samples), ``make offset-stats`` (300 samples), the attempts' channel runs
     - The former design gave 2.475 uA over seeds 1 to 100 and 2.425 uA over 300 (``make offset-stats``). The new one gives 1.870 uA over the row's 100 samples and 1.922 uA over 300, above the plan's 1.85 uA target, so the row is met with a margin about equal to its sampling error. Every other binding row stays met, with HD3 at -67.0 dBc at worst (was -71.7), settling 9.18 ns (was 8.84) and 2.10 mA at tt (was 1.79). Earlier attempts with Cm or OTA bias alone lost settling at ss_hot or headroom.
   * - G2
     - The model's noise counted the track phase only, while the OTA keeps driving G in hold and its change since the sampling instant reaches the ADC.
     - serious
     - A hold-phase .noise run weighted by 4 sin^2(pi f dt) up to the ADC's sample, added in power to the track term, contributions summed by mechanism and by device, and the project's row noise at 0.55 uA.
     - model (noise_track_ua_rms, noise_hold_ua_rms, noise_ua_rms), tests/test_model.py
     - 1.42 uA at tt (0.73 track, 1.22 hold) and 1.25 to 1.63 uA over the four corners when built, and 1.31 uA at tt (0.69 track, 1.11 hold) and 1.13 to 1.53 uA with the offset changes of G1. OTA-A and OTA-B give most of the power, most of it in hold from the current sources on the G branch. The row is missed after three attempts on the bias cell (best 1.20 and 1.39 uA at tt and ff_hot before G1) and stays in signoff/pending (model note, Noise).
   * - G3
     - The loops testbench repeated one margin block 36 times in 1451 lines, and two block testbenches repeated their threshold loops.
     - minor
     - The deck writes each break's injections, and zvs.loops forms Middlebrook's loop gain and the margin. core_contrib and input_offset write each device's response, and zvs.sensitivity sums the groups.
     - loops at the four corners against the former deck at tt and ff_hot, tests/test_loops.py and tests/test_sensitivity.py
     - The deck is 150 lines. Seven figures agree to the printed digits. The OTA-M pair differs because the former deck weighted its two injections twice, which doubled Ti. OTA-M now keeps 63.1, 55.9, 63.9 and 75.2 degrees (was 68.0, 60.5, 68.5, 80.0) and its common mode 122.8, 115.9, 120.1 and 144.4 degrees (channel note, Loop gains).
   * - G4
     - Three helpers stood twice: the section writer of the two generators, the steady-ramp stimulus of the model, and the folded HD3 reading beside measure.hd3_dbc.
     - minor
     - One section writer, one ramp record in zvs.model, and an optional fold in measure.hd3_dbc that stays off for the channel's posts.
     - tests/test_datasheet.py, tests/test_model.py, tests/test_measure.py
     - Old and new functions gave the same figures on synthetic models (the ramp records to 1.2e-13 relative), and the tests pass.
   * - G5
     - CI time was quoted from one host only, with no figure per testbench.
     - minor
     - The clean-clone time is measured at the end with its host's core count, and the CPU time of each testbench at each corner is kept in the channel note.
     - ``.ci/run`` on a clean clone
     - 1254 s on an 8-core host (clean clone, empty HOME), within the 30 minutes. The testbenches take 7410 s, of which the offset row's 100 samples take 1860 s (channel note, CI time).

Reviewers' cases for the offset, noise and trim plan
----------------------------------------------------

Cases F1 to F5 came with the plan for this step, each with a failing case worked by hand. The result column gives ``make signoff`` on this revision unless it names a block testbench.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix in the plan
     - covering test or run
     - result
   * - F1
     - The split's share could not reach 1.3 uA with longer units alone without losing K' settling and VINREF room at ss_cold.
     - blocking
     - Split budget 1.45 uA, with a fixed current into X as a lever that keeps the memory current while the split carries less.
     - input_offset, input_step and input_window block testbenches, step in the channel
     - Units of L 1.0 um with IT at 143.5 uA and 6.7 uA into X give 0.87 uA per side (1.23 uA differential with the tails) and 23.5 mV of VINREF room at ss_cold. In the channel this split alone moved settling at ss_hot from 7.32 to 9.38 ns, and with the faster OTAs of G1 the channel settles in 7.41 to 9.18 ns. Taken.
   * - F2
     - Memory units at twice the area cost more than the ff_hot margin, and the resistors' mismatch was missing from the sums.
     - blocking
     - Memory units within about 1.5 times today's area unless the extracted margin holds, and the resistors on a line of their own.
     - loops at ff_hot on the extracted core, core_contrib block testbench
     - Units at 1.5 times the area (W6.9/L0.61) cut MM and MO to 1.11 and 0.64 uA but left 47.9 degrees at ff_hot with the former OTAs. With OTA-A and OTA-B at 1.5 times their width and current the margin is 51.4 degrees at ff_hot and at least 55.1 degrees elsewhere. The resistors stand as the remainder of about 0.4 uA against the core's own mismatch run. Taken.
   * - F3
     - The trim rows did not follow from a DAC of fixed current and the offset's temperature coefficient.
     - serious
     - DAC reference tracking the offset, DNL within 0.25 LSB, and the better of the two bracketing codes.
     - trim_dnl, trimmed_offset, trim_drift
     - Not run. The trim DAC is later work and is not built yet (signoff/pending).
   * - F4
     - The trim testbenches would add 120 to 150 transient runs to a CI already over its aim.
     - serious
     - DAC transfer from a DC sweep, one trimmed run per sample, drift from DC operating points.
     - CI time table of the channel note
     - Not run, as for F3. The table of CPU time by testbench, which will cost the trim testbenches, is in the channel note.
   * - F5
     - The noise target was unaffordable, and a stationary hold-phase term counts noise that a sample never sees.
     - serious
     - Hold-phase spectrum weighted by 4 sin^2(pi f dt), target 0.55 uA with both terms.
     - model (noise figures and mechanism table)
     - Built as G2. The weighted hold term is 1.11 uA at tt, larger than the track term (0.69 uA), and the 0.55 uA row is missed at every corner.

Crossings after the offset work
-------------------------------

Findings H1 and H2 were read from channel runs at crossings that no row covered. The result column gives the clean-clone CI run unless it names a make target.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - H1
     - Offset 2.18 uA at ff, 1.9 V, -40 C, low passives.
     - serious
     - Memory units degenerated by 4.4 kOhm.
     - row offset_ff_cold
     - 1.844 uA there and 1.589 uA at tt on the same 100 seeds of the present drawing, 1.666 uA over 300; projected 1.95 uA there, three draws pooled 1.96 (signoff/pending).
   * - H2
     - OTA-A/B margin 49.3 degrees at ff, 1.7 V, 125 C, low passives.
     - serious
     - As H1, with an LVT cascode bias.
     - rows pm_ota_a_ff_lv, pm_ota_b_ff_lv
     - 54.3 and 54.5 degrees, and 53.6 degrees with ss transistors there (``make crossings``).

Datasheet conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - J1
     - CLK delay, droop and start-up stated wider than measured.
     - minor
     - Plain-netlist cells named, droop named as TEST less the other output, 1 us ramp named.
     - function, droop and startup testbenches
     - Documents only; no run made.

Settling of both step directions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - J2
     - Settling 10.47 ns at tt, 1.7 V, 125 C; falling 10.36 ns at ff, 1.7 V.
     - minor
     - 6 kOhm in series with each regulator capacitor.
     - rows settling_tt_hot, settling_ff_lv; ``make crossings``
     - At most 9.74 ns over 12 conditions.

Settling at the crossed passives
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - result
   * - J3
     - Settling 10.72 ns at ss, 1.7 V, 125 C, low passives.
     - minor
     - OTAs at 4/3 width and current; lead resistor 2.6 um.
     - row settling_ss_hot_low; ``make crossings``
     - At most 9.09 ns over eight crossed-passive conditions.
