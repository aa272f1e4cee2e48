# ZVS current-mode sample-and-hold channel for SKY130

This IP samples a power chip's phase-current sense signal, a differential current of ±80 uA full scale on a 50 uA common mode per pin, at 40 MS/s and holds it for a telemetry ADC. It is fully differential and works in current mode on one 1.7 to 1.9 V supply from -40 to 125 C. Its sampling switches use zero-voltage switching: two OTAs with MOS feedback resistors hold both terminals of each switch at the same voltage VG in both phases, so the charge that a switch injects does not depend on the signal, and the differential output cancels what remains. Every analog block is a hand-written SPICE subcircuit on the kit's devices (sky130_fd_pr), the phase drivers are kit standard cells (sky130_fd_sc_hd) at transistor level, and the test controller is SystemVerilog, co-simulated in ngspice through d_cosim and Icarus.

```
 IREF 20 uA ─► bias ─► VG, VGX, VINREF, five 20 uA bias currents
                ┌──────── ota_m (pair, follower level shift, CMFB) ◄── INP, INN
                ▼ GCP, GCN
 INP ─► input_stage (p): tail ─► INP ─┬─ K  (2 units) ─► diode load
                                      └─ K' (1 unit)  ─► XP
 zvs_memory (p): XP ─[Ms, phi1]─ AP ─► OTA-A ─► GP ─► MM (drain XP), MO (3 units, drain YP at VG)
                 XP ─[Mt, phi2]─ RX ─ VGX           OTA-A ─ Cm ─ AP,   Mr: AP ─ VG
 INN ─► the same with OTA-B
 YP, YN ─► test_mux (two LVT cascodes per output) ─► ADCN, ADCP or TEST
 CLK ─► phase_gen (kit cells) ─► phi1, phi2, SELP, SELN ◄── sh_ctrl: TRACK, SEL, STROBE
```

Side p drives ADCN and side n drives ADCP, so the differential output equals the differential input. The design of each block, its ports and the failures met while designing it are in doc/design_notes, and the review of the plan is doc/design_review.rst.

## Results

Every figure below is a schematic simulation with estimated wire loads, from the CI run of `signoff run signoff/channel.toml` on this revision, at the corner named. Nothing is drawn or extracted yet. Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C), with the high and low resistor and capacitor corners at ss and ff.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| held error, eight levels (function) | 1.6 uA at tt, 3.2 uA | 0.86 | 1.44 | 4.24 | 52.7 | met at tt, unmet at ss_hot and ff_hot |
| HD3, 1.875 MHz, 64 samples (hd3) | -60 dBc | -64.9 | -63.2 | -60.4 | -26.9 | unmet at ff_hot |
| end-point linearity (ramp) | 0.3 uA | 0.13 | 0.16 | 0.24 | 9.45 | unmet at ff_hot |
| offset sigma, 30 samples (offset) | 2 uA | 3.33 | | | | unmet |
| settling of a 160 uA step (step) | 10 ns | 11.2 | 12.5 | 12.5 | 12.4 | unmet |
| droop over 64 held periods (droop) | 2 uA | | | 0.09 | 22.0 | unmet at ff_hot |
| droop with opposite three-sigma OTA offsets (droop_offset) | 2 uA | | | 0.80 | 29.2 | unmet at ff_hot |
| OTA-M phase margin (loops) | 50 deg | 79.7 | 64.3 | 83.8 | void | run void at ff_hot |
| OTA-M common-mode margin (loops) | 50 deg | 64.4 | 64.3 | 72.1 | void | run void at ff_hot |
| OTA-A phase margin, worst loop (loops) | 50 deg | 64.7 | 61.0 | 60.4 | void | run void at ff_hot |
| OTA-B phase margin, worst loop (loops) | 50 deg | 64.7 | 61.0 | 60.4 | void | run void at ff_hot |
| supply current (supply) | 3.6 mA | 1.47 | | | | met |
| VG (bias) | 0.75 V | 0.602 | 0.643 | 0.701 | 0.567 | met |
| start-up (startup) | 2 us | 0.37 | 0.44 | no value | 0.79 | unmet at ss_hot |
| X and A against VG at the sampling instant (function) | 5 mV at tt | 2.9 | 3.6 | 3.8 | 247 | met at tt |
| phi1 width (function) | 11 ns | 12.19 | 12.01 | 12.00 | 12.25 | met |
| phase gap (function) | 0.5 ns | 1.06 | 1.01 | 1.09 | 0.85 | met |
| X swing in hold with the tone (hd3, stretch) | 50 mV | 50.6 | 44.2 | 53.4 | 68.3 | printed only |

The model rows, the controller's bench and reset rows and its flow rows are not built yet. "void" means that the loops run at ff_hot gave no value, because the memory loop of the side at 20 uA never reaches a loop gain of one there (its printed OTA-M figures were 97.7 and 66.6 degrees).

Rows marked unmet stand in signoff/pending with their reason. The figures at ff_hot show the main open problem: VG is 0.57 V there, below what OTA-A/B need for output room, so the memory loops leave their operating region.

## Datasheet

doc/datasheet.md holds the pin list, the operating conditions and the main curves at tt.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the machine, which judges every figure against the specification's locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. It also needs ngspice 45 with the XSPICE code models and Icarus Verilog 13 (its `ivlng` library serves d_cosim), and python3 with numpy, scipy, matplotlib and pytest, which the Makefile installs from requirements.txt.

On a fresh clone, these two commands do all the set-up:

| command | what it does |
|---|---|
| `make run` | builds the controller for d_cosim and runs the whole channel at tt: eight levels written and read back (`signoff sim signoff/channel.toml function --corner tt`) |
| `make test` | builds the same and runs the measurement tests (`python3 -m pytest -q tests`) |

`make signoff` runs `signoff run` on each configuration in signoff/, as CI does after `make test` (`.ci/run`). The whole CI run took 606 s on 8 cores (clean clone, empty HOME).

## Layout of the repository

| folder | contents |
|---|---|
| cells | one block a file: bias, input_stage, ota_m, ota_ab, zvs_memory, test_mux, phase_gen, and the top channel |
| rtl | sh_ctrl, the test controller |
| benches | one deck per locked figure, and benches/blocks with each block's own testbenches |
| zvs | the measurement code that the decks' post-processing runs |
| tests | tests of the measurement code, with known answers and broken inputs |
| signoff | channel.toml, the copy of the locked limits, and the pending list |
| scripts | the d_cosim build and the datasheet plots |
| doc | datasheet, design review, design notes and plots |
