Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each finding below was shown with a failing case worked by hand. The plan was fixed before the first cut was drawn up. A second reading of the fixed plan added cases S1 to S5. The last column gives what the covering run showed on the schematic at tt, from ``signoff sim signoff/channel.toml BENCH --corner tt`` unless it names a block testbench. Runs that wait for the corner work are marked as such.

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
