# ZVS current-mode sample-and-hold channel for SKY130

This IP samples a power chip's phase-current sense signal, a differential current of ±80 uA full scale on a 50 uA common mode per pin, at 40 MS/s and holds it for a telemetry ADC. It is fully differential and works in current mode on one 1.7 to 1.9 V supply from -40 to 125 C. Its sampling switches use zero-voltage switching: two OTAs with MOS feedback resistors hold both terminals of each switch at the same voltage VG in both phases, so the charge that a switch injects does not depend on the signal, and the differential output cancels what remains. Every analog block is a hand-written SPICE subcircuit on the kit's devices (sky130_fd_pr), the phase drivers are kit standard cells (sky130_fd_sc_hd) at transistor level, and the test controller is SystemVerilog, co-simulated in ngspice through d_cosim and Icarus.

```
 IREF 20 uA ─► bias ─► VG, VGX, VINREF, five 20 uA bias currents
                ┌──────── ota_m (pair, follower level shift, CMFB) ◄── INP, INN
                ▼ GCP, GCN
 INP ─► input_stage (p): tail ─► INP ─┬─ K  (2 units) ─► diode load
                                      └─ K' (1 unit)  ─► XP
 zvs_core (p): XP ─[Ms, phi1]─ AP ─► OTA-A ─► GP ─► MM (drain XP), MO (3 units, drain YP at VG)
               XP ─[Mt, phi2]─ RX ─ VGX           OTA-A ─ Cm ─ AP,   Mr: AP ─ VG
 INN ─► the same with OTA-B, in the same zvs_core cell, which is drawn
 YP, YN ─► test_mux (two LVT cascodes per output) ─► ADCN, ADCP or TEST
 CLK ─► phase_gen (kit cells) ─► phi1, phi2, SELP, SELN ◄── sh_ctrl: TRACK, SEL, STROBE
```

Side p drives ADCN and side n drives ADCP, so the differential output equals the differential input. The design of each block, its ports and the failures met while designing it are in doc/design_notes, and the review of the plan is doc/design_review.rst.

## Results

Every figure below comes from `signoff run signoff/channel.toml` on this revision, with the ZVS core simulated from its extracted layout and the other blocks from their schematics, at the corner named; the offset row is the sigma of 30 fixed-seed mismatch samples at tt. Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), with the high and low resistor and capacitor corners at ss and ff. Every locked transistor row is met at each of its corners.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| held error, eight levels (function) | 1.6 uA at tt, 3.2 uA | 0.198 | 0.368 | 0.651 | 0.214 |
| HD3, 1.875 MHz, 64 samples (hd3) | -60 dBc | -73.2 | -72.8 | -70.6 | -72.4 |
| end-point linearity (ramp) | 0.3 uA | 0.151 | 0.184 | 0.208 | 0.135 |
| offset sigma, 30 samples (offset) | 2 uA | 1.92 | | | |
| settling of a 160 uA step (step) | 10 ns | 7.06 | 7.63 | 7.68 | 8.98 |
| of which the input stage: K' difference to 0.1 % (step, recorded, budget 2.5 ns) | | 3.50 | 3.98 | 4.51 | 4.10 |
| droop over 64 held periods (droop) | 2 uA | | | 0.137 | 0.050 |
| OTA-M phase margin (loops) | 50 deg | 89.2 | 80.7 | 90.1 | 102.6 |
| OTA-M common-mode margin (loops) | 50 deg | 134.3 | 128.6 | 130.8 | 162.6 |
| OTA-A phase margin, worst break (loops) | 50 deg | 53.7 | 54.4 | 55.3 | 52.9 |
| OTA-B phase margin, worst break (loops) | 50 deg | 53.8 | 54.4 | 55.4 | 53.0 |
| supply current (supply) | 3.6 mA | 1.79 | | | |
| VG (bias) | 0.75 V | 0.520 | 0.556 | 0.606 | 0.491 |
| start-up, worse of the copies started low and high (startup) | 2 us | 0.466 | 0.591 | 0.491 | 0.441 |

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| X and A against VG at the sampling instant (function, zvs_tt) | 5 mV at tt | 3.21 | 2.13 | 3.98 | 5.12 |
| phi1 width (function) | 11 ns | 12.17 | 11.97 | 11.98 | 12.23 |
| phase gap (function) | 0.5 ns | 1.07 | 1.05 | 1.12 | 0.87 |
| droop with opposite three-sigma OTA offsets (droop_offset) | 2 uA | | | 0.339 | 0.680 |
| smallest VDS - VDSAT in OTA-A/B (headroom) | 50 mV | 92.2 | 84.4 | 68.1 | 105.3 |
| Ms overdrive while sampling (headroom) | 0.3 V | 0.573 | 0.321 | 0.422 | 0.853 |
| OTA-A common-mode margin (loops) | 50 deg | 80.3 | 79.8 | 83.3 | 86.3 |
| OTA-B common-mode margin (loops) | 50 deg | 80.4 | 79.9 | 83.3 | 86.4 |
| Y regulator p / n margin (loops) | 50 deg | 78.7 / 79.0 | 80.8 / 81.0 | 59.8 / 60.1 | 75.3 / 75.6 |
| VGX buffer margin (loops) | 50 deg | 81.9 | 84.3 | 84.1 | 81.2 |
| X swing in hold with the tone (hd3, stretch) | 50 mV | 53.6 | 44.8 | 56.4 | 52.2 |

zvs_tt is judged at tt only; the other corners are printed. The stretch row x_hold is printed only, and misses at three corners. The model rows, the controller's bench and reset rows and its flow rows are not built yet; they and the other open items stand in signoff/pending, which CI prints.

The drawn core (`signoff run signoff/zvs_core.toml`, layout/zvs_core.tcl) is 111.8 by 95.5 um. It passes Magic's DRC and the kit's KLayout deck, netgen LVS against cells/zvs_core.sp and capacitance extraction, and its own row, the worst held error of the core alone with full-scale shares swapping at every sample (core_held, at most 0.8 uA): 0.052, 0.091, 0.123 and 0.041 uA at tt, ss_cold, ss_hot and ff_hot. That run ends with SIGNOFF PASS, and the planted layout fault fails LVS in it. The crossings of the ranges (`make crossings`, outside CI) are in the core design note.

## Datasheet

doc/datasheet.md holds the pin list, the operating conditions and the main curves at tt.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the machine, which judges every figure against the specification's locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with the XSPICE code models, Icarus Verilog 13 (its `ivlng` library serves d_cosim), Magic with the kit's sky130A tech files under $PDK_ROOT (`make layout` draws the core with it; signoff's DRC, LVS and extraction use Magic, KLayout and Netgen), and python3 with numpy, scipy, matplotlib and pytest, which the Makefile installs from requirements.txt.

On a fresh clone, these two commands do all the set-up:

| command | what it does |
|---|---|
| `make run` | builds the controller for d_cosim, draws the core, and runs the whole channel at tt with the core extracted: eight levels written and read back (`signoff sim signoff/channel.toml function --corner tt`) |
| `make test` | builds the same and runs the measurement tests (`python3 -m pytest -q tests`) |

`make signoff` runs `signoff run` on each configuration in signoff/, as CI does after `make test` and `make layout` (`.ci/run`). `make crossings` runs the block testbenches on the extracted core at the crossings of the ranges, outside CI. The whole CI run took 1364 s on 8 cores (clean clone, empty HOME), with SIGNOFF OPEN on signoff/channel.toml, whose open items are all in signoff/pending, and SIGNOFF PASS on signoff/zvs_core.toml.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one block a file: bias, input_stage, ota_m, zvs_core, test_mux, phase_gen, and the top channel |
| layout | zvs_core.tcl, the Magic script that draws the core |
| rtl | sh_ctrl, the test controller |
| benches | one deck per locked figure, and benches/blocks with each block's own testbenches |
| zvs | the measurement code that the decks' post-processing runs |
| tests | tests of the measurement code, with known answers and broken inputs, and the planted faults under tests/faults |
| signoff | channel.toml, zvs_core.toml (the drawn core, kind analog), the copy of the locked limits, and the pending list |
| scripts | the d_cosim build, the block testbench runner, the datasheet plots and the layout plot |
| doc | datasheet, design review, design notes and plots |
