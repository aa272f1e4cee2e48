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
| noise (noise_ua_rms) | the track and hold terms of the noise section added in power |

In the offset, a threshold step on the K' unit moves two thirds of its gm times the step into the memory and a step on either K unit one third, so the split contributes sqrt(2/3) gm_q sigma_q per side before the copy gain of three. The memory unit's step reaches the output three times and each output unit's once. gm_q is the K' unit's gm at zero input (operating point of the track deck), gm_MM is gm_out / 3, and the threshold sigmas follow the kit's mismatch slopes (5.86 mV um for pfet_01v8, 3.36 mV um for nfet_01v8) on the unit areas (16 x 0.75 and 5.6 x 0.5 um). Mismatch of the degeneration resistors is left out.

A delay that does not depend on the current only shifts the phase of the held tone, so HD3 comes from the even part of tau(I) across the two sides. With tau_mem = tau0 + tau2 (I - I0)^2 and a memory share of i/6 per side, held = i - (tau0 + tau2 i^2/36) di/dt and HD3 = tau2 A^2 omega / 144, which is the known answer of the model's tests.

## Bench

The command bench `model` (zvs/model_bench.py, `python3 -m zvs.model_bench --compare tt`) includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn core is simulated from its extraction and the other blocks from their schematics, and runs three decks of benches/model/ at each corner:

| deck | analyses | parameters |
|---|---|---|
| track.sp | the analog path of the channel (path.sp) with phi1 held high: dc sweep of the input from -80 to +80 uA, operating point and ac at 1.875 MHz at five levels, .noise at the gates | F, memory currents, tau_in, tau_mem, gm_out, gm_q, gate noise in track |
| hold.sp | four samples of +80 uA, a hold of 64 periods with phi2 high and the input reversed, then four samples of -80 uA and a short hold | pedestals at both levels, gate drifts |
| hold_noise.sp | the analog path with phi1 low and phi2 high after a zero sample: .noise at the gates, then at the output with both gates clamped | gate noise in hold, output noise of the copies |

At tt, where model_hd3_agreement is judged, it also runs the channel's hd3 deck (benches/hd3.sp, controller compiled into the run folder) and prints hd3_transistor_dbc and hd3_delta_db, the distance between the model and the transistors. The fitted parameters are written to model_parameters.json in the run folder, which `make records` and the datasheet plots read. The bench takes about 3 minutes at a corner, and 6.5 minutes at tt with the transistor run.

## Results

From the model bench at tt in the clean-clone CI run of `signoff run signoff/channel.toml` on this revision (drawn core extracted, OTA-M at 8.8 kOhm); `signoff sim` gives the same figures. The datasheet gives every corner from that run. Against the channel's hd3 row of the same run, the model lies 2.2, 1.0, 2.0 and 3.0 dB from the transistors at tt, ss_cold, ss_hot and ff_hot (-72.4 against -74.6, -72.6 against -73.6, -69.7 against -71.7 and -71.0 against -74.0 dBc); only tt is judged.

| figure | tt |
|---|---|
| hd3_model_dbc | -72.4 |
| hd3_transistor_dbc (channel hd3 deck, same run) | -74.6 |
| hd3_delta_db | 2.2 |
| noise_ua_rms, track term only (the noise section gives both terms) | 0.74 |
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

The held output noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It is taken from .noise runs in each phase. The stored quantity is the charge on node A, so whatever moves the gates up to the instant phi1 falls is frozen with them. In hold, OTA-A and OTA-B keep driving the gates, and the held gate is G_s - (1 + C_A/Cm)(v_n(t) - v_n(t_s)), so the sample that the ADC takes at the end of hold also carries the change of the hold-phase gate noise since the sampling instant. The estimate adds the two terms in power.

| term | figure | equation | deck |
|---|---|---|---|
| track | noise_track_ua_rms | gm_out times the differential gate noise with phi1 high, from 1 kHz to 10 GHz | track.sp |
| hold | noise_hold_ua_rms | gm_out times the differential gate noise with phi1 low and phi2 high, weighted by 4 sin^2(pi f dt), added in power to the output noise with both gates clamped | hold_noise.sp |
| total | noise_ua_rms | sqrt(track^2 + hold^2) | |

The delay dt is 11 ns, from the fall of phi1 to the end of the window in which the channel's benches read the held output, which is where the ADC samples. The weight removes the 1/f noise and the band below the Mr (Cm + C_A) corner, which a sample never sees, and it vanishes at multiples of 1/dt (91 MHz). The sweep of ten points a decade is far too coarse for that ripple, so each spectrum is interpolated in log-log onto a grid with 64 points in every period of the weight before it is integrated.

The own noise of the output copies (MO with its resistors, the Y regulators and the output cascodes) belongs to the hold term. It arises past G, so it never reaches the stored charge, and it reaches the ADC directly while the ADC samples. The track term therefore holds gate noise only. The second run of hold_noise.sp clamps both gates to ground with 1 F, so the output noise that it gives contains only what bypasses the gates, and the gate's share is not counted twice. The testbench's ADC input stage (xadcp, xadcn) is left out. Its own channel noise appears in the current through its supply above its input pole and would add 0.39 uA at tt without rolling off below 10 GHz, while the ADC sees it only low-passed on its input.

Every .noise run ends with a summary point (`noise ... 1`), so ngspice writes each device's share to the raw file. The bench checks that the shares add up to the run's total within 2 %, sums them by group, prints one figure for each group and writes every device to noise_contributions.json in its run folder. Core devices are grouped by their nets in the extracted netlist, because extraction renames them and splits their fingers.

| group | figure | devices |
|---|---|---|
| switches (kT/C) | noise_switches_ua_rms | Ms, Md, Mt and Mr |
| OTA | noise_ota_track_ua_rms, noise_ota_hold_ua_rms | OTA-A and OTA-B with their bias branches, pairs, cascodes, sinks and loads |
| bias lines | noise_bias_ua_rms | the bias cell and the core's memory-bias mirrors |
| resistors | noise_resistors_ua_rms | poly resistors of the core |
| input stage | noise_input_ua_rms | input stage, OTA-M and the testbench's sense source |
| output copies | noise_copies_ua_rms | MM, MO, the Y regulators and test_mux |

### Results

The present core, with the memory units on 4.4 kOhm and the LVT cascode bias (design note Offset, Memory study) and OTA-A and OTA-B at 4/3 of their width and current from a 40 uA bias (core note, Settling at the crossed passives), gives the totals below in the model testbench of the clean-clone CI run. The mechanism tables further down come from `signoff sim signoff/channel.toml model --corner tt,ss_cold,ss_hot,ff_hot --out build/work/noise -j 2` on the revision that added the hold term, before the offset work, with the drawn core extracted and the other blocks as schematics. They were not rerun since, so which mechanisms moved was not measured.

| figure (uA rms), present core | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| noise_track_ua_rms | 0.57 | 0.48 | 0.55 | 0.69 |
| noise_hold_ua_rms | 0.88 | 0.73 | 0.84 | 1.04 |
| noise_ua_rms | 1.04 | 0.88 | 1.00 | 1.25 |
| noise_ota_hold_ua_rms | 0.78 | 0.65 | 0.75 | 0.92 |

The 4.4 kOhm resistors lower the transconductance through which the noise at G reaches the output, the likely cause of an estimate 19 to 23 % below that of the offset work's core (1.31, 1.13, 1.26 and 1.53 uA). With the OTAs at 30 uA of bias the same core gave 1.06, 0.89, 1.02 and 1.25 uA; the wider OTAs at the same current densities left the estimate within 2 %. Before the offset work:

| figure (uA rms) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| noise_track_ua_rms | 0.73 | 0.66 | 0.71 | 0.85 |
| noise_hold_ua_rms | 1.22 | 1.06 | 1.17 | 1.40 |
| noise_ua_rms | 1.42 | 1.25 | 1.37 | 1.63 |
| noise_ktc_ua_rms, the plan's kT/C figure | 0.11 | 0.09 | 0.10 | 0.13 |

The project's row noise (at most 0.55 uA at every corner) is missed at all four corners, and the stretch row model_noise (0.15 uA) stays missed. The track term alone gives 0.73 uA at tt against 0.74 uA at the former revision, which added an output floor of 19 nA and integrated on the sweep's own points.

| group (uA rms) | track, tt | hold, tt | track, ff_hot | hold, ff_hot |
|---|---|---|---|---|
| switches (kT/C) | 0.022 | 0.004 | 0.022 | 0.005 |
| OTA-A and OTA-B | 0.60 | 1.11 | 0.72 | 1.27 |
| bias lines | 0.15 | 0.29 | 0.17 | 0.33 |
| resistors | 0.17 | 0.36 | 0.20 | 0.44 |
| input stage | 0.32 | 0.005 | 0.32 | 0.005 |
| output copies | 0.15 | 0.19 | 0.19 | 0.21 |
| all | 0.73 | 1.22 | 0.85 | 1.40 |

The largest devices are listed below by their schematic names, read from the nets of the extracted devices. Each line is one side, and the twin on the other side (xb_ for xa_, xmp4 for xmp3) gives the same.

| device | role | track, tt (uA^2) | hold, tt (uA^2) | both terms, ff_hot (uA^2) |
|---|---|---|---|---|
| xa_b0 | OTA-A bias diode on IBIAS_A | 0.030 | 0.150 | 0.234 |
| xa_b1 | 20 uA from IBIAS_A into the PMOS master | 0.012 | 0.140 | 0.193 |
| xa_7 | fixed sink on the G branch | 0.041 | 0.078 | 0.168 |
| xa_9 | common-mode sink on the G branch | 0.030 | 0.067 | 0.136 |
| xa_b2 | PMOS master diode (a_pb) | 0.004 | 0.048 | 0.067 |
| xa_t | tail | 0.015 | 0.034 | 0.066 |
| xbias xmp3 | OTA-A bias source of the bias cell | 0.007 | 0.036 | 0.056 |

### Where the power comes from

At tt the estimate is 2.02 uA^2, and OTA-A and OTA-B give 1.59 uA^2 of it, 1.23 uA^2 in hold. Only the sinks on the G branch (xa_7, xa_9) appear, while their twins on the CMP branch (xa_8, xa_10) give about a fifteenth as much in either phase. The loop closes through Cm on the CMP branch, so a noise current there is corrected at A, while one on the G branch flows into G. In hold, G is a node of about 4.2 kOhm from 10 kHz to 300 MHz (ac run at tt with a current into GP in the hold state of hold_noise.sp, on the netlist of the same run). The bias branch reaches G through its mirrors into xa_7, the tail and the loads, so the noise carried on IBIAS_A and on a_pb makes up most of the OTA's share.

Reaching 0.55 uA at every corner needs the power below 0.30 uA^2, against 2.67 uA^2 at ff_hot, which is nearly nine times less. The track term alone is 0.72 uA^2 there, so both terms must fall, the hold term by more than ten times. The measures below are estimates from the tables above.

| measure | share removed at tt (uA^2) | cost |
|---|---|---|
| filter IBIAS_A and IBIAS_B in the bias cell | 0.48 (xa_b0, xmp3, xmpc3 and twins) | about 10 pF of MIM a line, attempt 1 below |
| filter a_pb and b_pb inside the core | up to 0.41 more (xa_b1, xa_b2 and twins), and part of the tail and load shares | a capacitor inside zvs_core, so a redraw |
| degenerate the sinks xa_7 to xa_10 and the PMOS sources | most of the remaining OTA share | 0.2 to 0.3 V of drop, which the headroom row (68 mV at ss_hot) does not leave |
| capacitance on G | both terms | see below |

On a copy of the run's netlist, 2 pF from each gate to ground gives 0.57 uA at tt (0.35 uA track, 0.45 uA hold) and 5 pF gives 0.42 uA, but G then no longer settles within phi1, and the hold deck's steps give a held error of 62 and 83 uA. G moves 0.17 V over the input range, so slewing 2 pF in about 2 ns takes some 170 uA in the G branch of each OTA, which now carries 40 uA. With the CMP branch and the sinks scaled alike, this is about 0.5 mA more for the two OTAs, within the 1.2 mA left at tt, but it needs zvs_core redrawn and the memory loop compensated again. This was not simulated beyond the model bench.

### Attempts

Each attempt edits only the bias cell, in a copy of the netlist that the run above used at that corner (build/work/noise/spec/model/CORNER/cells.spice), and runs the model bench's own command there (`python3 -m zvs.model_bench`, without the transistor HD3 run). ff_hot is the worst corner.

| attempt | noise_ua_rms tt | noise_ua_rms ff_hot | other figures | cost | taken |
|---|---|---|---|---|---|
| none | 1.42 | 1.63 | | | |
| 10 pF MIM (70 x 70 um) on IB3 and IB4, the OTA-A and OTA-B bias lines | 1.24 | 1.43 | model HD3 and held error unchanged | 0.01 mm^2 of MIM, a slower start of the OTA bias | no |
| OTA-A and OTA-B bias 1.5 times (xmp3, xmpc3, xmp4, xmpc4 at w 30) | 1.49 | 1.70 | held error 0.038 uA at tt | about 0.3 mA more | no |
| the filter with the OTA bias at 0.75 times (w 15) | 1.20 | 1.39 | held error 0.094 uA at tt, 0.083 at ff_hot | the filter's area, less OTA speed | no |

More current makes the hold term worse, so the impedance at G does not fall with the OTA's gm as fast as the noise currents of its sources grow. The filter removes the diode's and the bias cell's share but leaves every device inside the core, and the best attempt stays more than twice over the row. None was taken, because none comes near 0.55 uA and each costs area or OTA speed that the loop rows would have to be checked against. The noise row stands in the pending list.

### Earlier attempts on the track term

Before the hold term was added, four changes were tried with the 4.4 kOhm OTA-M loads on the schematic core at tt, with a noise-only deck of the same path (gate noise, `python3 scripts/block_run.py` with a variant cell folder). The schematic gives 1.64 mV of gate noise and 0.68 uA at the output in the same deck.

| attempt | gate noise (mV) | change | taken |
|---|---|---|---|
| 0.97 pF MIM on each OTA bias node (IBIAS_A, IBIAS_B), which filters the bias diodes | 1.51 | -8 % | no |
| Cm doubled (w 18 um) | 1.57 | -4 % | no, because the memory loop halves its speed and the settling row would carry it |
| fixed sinks and their diodes at L 2 um with the same W/L | 1.71 | +4 % | no |
| bias filter and doubled Cm together | 1.44 | -12 % | no |

### Problems met

| problem | cause | fix |
|---|---|---|
| the OTAs rail in the operating point of the hold run | with Ms off, nothing closes the memory loop at dc | a 1 TH inductor from each X to its A, which closes the loop for the operating point only, so the gates sit 6.5 mV from their track level at tt |
| the output noise in hold stays at 4.2 pA/rtHz up to 10 GHz | the ADC load's own channel noise reaches the current through its supply above its input pole | the ADC's input stage is left out of the channel's figures |
| the weighted integral depends on the grid | the weight ripples every 91 MHz, and the sweep has ten points a decade | log-log interpolation onto 64 points a period of the weight |
| ngspice names the shares of transistors and resistors differently in the raw file (onoise.m.X.id against onoise_r.X_thermal) | its own naming | a share is any name whose parent name is also present, whatever the separator |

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
