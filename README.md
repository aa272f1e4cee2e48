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

RESULTS_TABLE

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

`make signoff` runs `signoff run` on each configuration in signoff/, as CI does after `make test` (`.ci/run`). CI_TIME_LINE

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
