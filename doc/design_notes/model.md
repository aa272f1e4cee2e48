# Behavioural model

## Equations

The model (zvs/model.py) predicts the held differential output from a handful of parameters that it fits to block runs at one corner. Each side holds the current of its memory gate at the instant phi1 falls. The gate follows the side's input through two delays, the input stage's tau_in(I) and the memory loop's tau_mem(I), and both depend on that side's memory current I. For an input i(t) sampled at t_n the held output is

    held_n = F_n(i - tau_n di/dt) - F_p(i - tau_p di/dt) + q_n - q_p - r_n + r_p

| term | meaning | from |
|---|---|---|
| F_p, F_n | static output current of each side in the sample phase against the differential input, a fifth-order fit | dc sweep of the track deck |
| tau = tau_in(I) + tau_mem(I) | delay from the input to the memory gate, a quadratic in the memory current | phase at 1.875 MHz at five input levels, so five memory currents per side |
| q | pedestal, gm_out times the gate step as phi1 falls, linear between the steps held at +80 and -80 uA | hold deck |
| r | the part of the last sample step that the memory loop leaves after 12 ns, step times exp(-12 ns / tau_mem) | fitted tau_mem |

Side p drives ADCN and side n drives ADCP, so side n enters with the positive sign. The derived figures are the following.

| figure | equation |
|---|---|
| HD3 (hd3_model_dbc) | third harmonic of held_n for the 1.875 MHz, 80 uA tone in 64 coherent samples, by the same FFT as the channel's hd3 post |
| gain error (gain_error_pct) | slope of held_n between -80 and +80 uA at rest, less one |
| held error (held_error_ua) | largest static error of held_n over 17 levels of the range |
| pedestal (pedestal_ua) | q_n - q_p at zero input |
| droop over 64 periods (droop_ua) | gm_out (dVG_n/dt - dVG_p/dt) 64 T, with the gate drifts of the hold deck |
| leakage into A (leakage_a_pa) | Cm dVG/dt, the larger side, with Cm = tau_mem gm_MM |
| offset sigma (offset_sigma_ua) | sqrt(2) sqrt((3 sqrt(2/3) gm_q sigma_q)^2 + (3 gm_MM sigma_MM)^2 + 3 (gm_MM sigma_MM)^2) |
| kT/C noise (noise_ktc_ua_rms) | sqrt(2) gm_out sqrt(kT/Cm), the plan's first estimate |
| noise (noise_ua_rms) | gm_out times the differential gate noise integrated from 1 kHz to 10 GHz, with the output floor of the copies over 20 MHz added in power |

In the offset, a threshold step on the K' unit moves two thirds of its gm times the step into the memory and a step on either K unit one third, so the split contributes sqrt(2/3) gm_q sigma_q per side before the copy gain of three. The memory unit's step reaches the output three times and each output unit's once. gm_q is the K' unit's gm at zero input (operating point of the track deck), gm_MM is gm_out / 3, and the threshold sigmas follow the kit's mismatch slopes (5.86 mV um for pfet_01v8, 3.36 mV um for nfet_01v8) on the unit areas (16 x 0.75 and 5.6 x 0.5 um). Mismatch of the degeneration resistors is left out.

A delay that does not depend on the current only shifts the phase of the held tone, so HD3 comes from the even part of tau(I) across the two sides. With tau_mem = tau0 + tau2 (I - I0)^2 and a memory share of i/6 per side, held = i - (tau0 + tau2 i^2/36) di/dt and HD3 = tau2 A^2 omega / 144, which is the known answer of the model's tests.

## Bench

The command bench `model` (zvs/model_bench.py, `python3 -m zvs.model_bench --compare tt`) includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn core is simulated from its extraction and the other blocks from their schematics, and runs two decks of benches/model/ at each corner:

| deck | analyses | parameters |
|---|---|---|
| track.sp | the analog path of the channel (path.sp) with phi1 held high: dc sweep of the input from -80 to +80 uA, operating point and ac at 1.875 MHz at five levels, .noise at the gates and at the output | F, memory currents, tau_in, tau_mem, gm_out, gm_q, gate noise, output floor |
| hold.sp | four samples of +80 uA, a hold of 64 periods with phi2 high and the input reversed, then four samples of -80 uA and a short hold | pedestals at both levels, gate drifts |

At tt, where model_hd3_agreement is judged, it also runs the channel's hd3 deck (benches/hd3.sp, controller compiled into the run folder) and prints hd3_transistor_dbc and hd3_delta_db, the distance between the model and the transistors. The fitted parameters are written to model_parameters.json in the run folder, which `make records` and the datasheet plots read. The bench takes about 3 minutes at a corner, and 6.5 minutes at tt with the transistor run.

The noise of the clocked channel is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model takes the noise of the gates in the sample phase from .noise and assumes that phi1 freezes all of it.

## Results

From the model bench at tt in the clean-clone CI run of `signoff run signoff/channel.toml` on this revision (drawn core extracted, OTA-M at 8.8 kOhm); `signoff sim` gives the same figures. The datasheet gives every corner from that run. Against the channel's hd3 row of the same run, the model lies 2.2, 1.0, 2.0 and 3.0 dB from the transistors at tt, ss_cold, ss_hot and ff_hot (-72.4 against -74.6, -72.6 against -73.6, -69.7 against -71.7 and -71.0 against -74.0 dBc); only tt is judged.

| figure | tt |
|---|---|
| hd3_model_dbc | -72.4 |
| hd3_transistor_dbc (channel hd3 deck, same run) | -74.6 |
| hd3_delta_db | 2.2 |
| noise_ua_rms | 0.74 |
| noise_ktc_ua_rms | 0.11 |
| held_error_ua | 0.068 |
| linearity_ua, ramp starting at the first sample | 0.150 |
| gain_error_pct | -0.084 |
| offset_sigma_ua | 2.32 |
| droop_ua (27 C) | -0.15 |
| tau_mem at 20.1 and 46.7 uA (ns) | 1.11, 0.91 |
| tau_in, mean over the levels (ns) | 0.47 |
| Cm seen by the loop (pF) | 0.152 |
| gm_MM (uS) | 157 |

The offset sigma of the model, 2.32 uA, lies above the 1.93 uA of the channel's 30-sample offset run, as the sum of the sensitivities in the channel note does (2.36 uA).

The channel's ramp testbench takes its first sample as the ramp starts, so that sample carries no delay while every later one lags by tau di/dt. The model with the same onset gives 0.150 uA at tt, against 0.142 uA from the transistor ramp run at tt (`signoff sim signoff/channel.toml ramp --corner tt`), and 0.010 uA for a ramp already running at the first sample. The end-point error of the ramp row therefore reads mostly the delay building up, and the static transfer adds a few nA.

With the 4.4 kOhm OTA-M loads of the first fit, the input stage's delay spread more than the memory's: tau_in fell from 0.90 to 0.30 ns between 20 and 47 uA of memory current and tau_mem from 1.10 to 0.91 ns, and their even parts carried about equal shares of HD3. The static transfer alone gives -87.5 dBc. A quartic instead of a quadratic delay fit moves the model's HD3 by 0.4 dB. That fit gave -71.3 dBc against -73.2 dBc from the transistors (1.9 dB apart).

## Noise

The estimate is 0.74 uA at tt against the stretch row's 0.15 uA (model_noise), and it was 0.72 uA before the OTA-M change. The plan's kT/C figure of Cm through the copies is 0.11 uA, so most of the noise is not the switch's kT/C. The gate noise peaks between 100 MHz and 1 GHz, near the memory loop's crossover. An integrated contribution list of that .noise run (`noise ... 1` with `set sqrnoise`, schematic blocks and extracted core at tt) names the core's resistors (12 % of the power), the OTA-A and OTA-B bias diodes (6 % each), their common-mode and fixed sinks (3 % each), the OTA-M pair (2.4 % each), the K' units (2 % each) and dozens of smaller ones. No device gives more than an eighth of the power, and the row asks for a twentieth of it.

The attempts below were run with the 4.4 kOhm OTA-M loads, on the schematic core at tt, with a noise-only deck of the same path (gate noise, `python3 scripts/block_run.py` with a variant cell folder). The schematic gives 1.64 mV of gate noise and 0.68 uA at the output in the same deck.

| attempt | gate noise (mV) | change | taken |
|---|---|---|---|
| 0.97 pF MIM on each OTA bias node (IBIAS_A, IBIAS_B), which filters the bias diodes | 1.51 | -8 % | no |
| Cm doubled (w 18 um) | 1.57 | -4 % | no, because the memory loop halves its speed and the settling row would carry it |
| fixed sinks and their diodes at L 2 um with the same W/L | 1.71 | +4 % | no |
| bias filter and doubled Cm together | 1.44 | -12 % | no |

The best of these would bring the estimate to about 0.65 uA with the present OTA-M, four times the stretch row, which stays unmet. Reaching it needs the gate noise about twenty times lower in power, which means capacitance on the gates and in the OTA's loop about twenty times larger at the same speed, and with it twenty times the OTA current. This is outside the channel's area and current budget.

## HD3 of the model

The first fit gave -71.3 dBc at tt, 0.7 dB over the stretch row model_hd3 (-72 dBc), while the transistor run gave -73.2 dBc. The attempts were run on the schematic with the track deck alone (model HD3 from its ac and dc results); the schematic core gives -71.6 dBc there.

| attempt | tau_in at 20, 33, 47 uA (ns) | tau_mem (ns) | model HD3 (dBc) |
|---|---|---|---|
| OTA-M load resistors 6.6 kOhm (l 5.25), gain times 1.5 | 0.82, 0.49, 0.25 | 1.03, 0.90, 0.84 | -72.3 |
| OTA-M load resistors 8.8 kOhm (l 7), gain times 2 | 0.77, 0.45, 0.22 | 1.03, 0.90, 0.84 | -72.7 |
| memory degeneration 4.6 kOhm (l 18) | 0.90, 0.55, 0.30 | 1.28, 1.15, 1.10 | -71.3 |

The 8.8 kOhm loads were taken (input note). On the drawn core the model gives -72.4 dBc and the transistors -74.6, -73.6, -71.7 and -74.0 dBc at tt, ss_cold, ss_hot and ff_hot, 1.1 to 1.6 dB better than before (`signoff sim ... hd3` at each corner). The cost is OTA-M margin (55.9 degrees at ss_cold in loops, 60.5 before its OTA-M break was read correctly, channel note) and a slower 0.1 % settling of the K' current, while the channel's settling row improves.

## Planted fault

tests/faults/kprime_unit_short.patch draws the K' unit of side p at L 0.5 um while its two K units stay at 0.75 um. The share of side p into the memory rises, and the model's held error becomes 52 uA at ss_cold (`signoff sim` of the model bench on a patched copy), against the 3.2 uA of the project's row model_held_error, which the [[fault]] entry names. The model's HD3 moved to -66.3 dBc in the same run.
