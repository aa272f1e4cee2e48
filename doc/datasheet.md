# ZVS current-mode sample-and-hold channel, datasheet

The channel takes a differential sense current on INP and INN and delivers the held differential current to an ADC input stage on ADCP and ADCN. A test mode holds one sample for 2^K clock periods and routes one output to the TEST pad for slow equipment. All figures are simulations with the ZVS core extracted from its layout and the other blocks from their schematics. The curves below come from the hd3, ramp and step testbenches at tt in a run of `signoff run signoff/channel.toml` on this revision, drawn by scripts/plots.py, and the figure list is the README's results table. The corner and mismatch columns of this datasheet are not written yet.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, one supply for the analog blocks and the phase drivers |
| IREF | input | 20 uA reference current into the pin, which sits at about 0.85 V (0.847 V in the function testbench at tt of the same run) |
| INP, INN | input | sense inputs, held at VINREF: 1.18 to 1.44 V over the corners, 1.33 V at tt (bias testbench of the same run); each pin is sunk by 50 uA ± iD/2 |
| ADCP, ADCN | output | output currents, sunk from the ADC input stage, 60 to 140 uA each |
| TEST | output | test pad; one output's current in test mode |
| CLK | input | 40 MHz sample clock; the input is sampled 1 ns after each falling edge |
| TRACK | input | from sh_ctrl; low suppresses phi1 and holds the last sample with phi2 high |
| SEL0, SEL1 | input | from sh_ctrl; SEL0 routes ADCP's current to TEST, SEL1 routes ADCN's |

## Controller sh_ctrl

| port | direction | function |
|---|---|---|
| CLK | input | bench or system clock; every register switches on its falling edge |
| RST_N | input | asynchronous reset, active low |
| TEST_EN | input | test mode request, synchronised in two stages |
| TEST_SIDE | input | 0 reads OUTP (ADCP) on TEST, 1 reads OUTN (ADCN) |
| K[2:0] | input | hold length of 2^K periods |
| TRACK | output | high in normal mode, low during a test hold |
| STROBE | output | high from the second held period to the end of the hold |
| SEL[1:0] | output | 00 normal, 01 OUTP to TEST, 10 OUTN to TEST; set one period before the held sample is taken |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 125 C |
| sample rate | 40 MS/s, phi1 at least 11 ns |
| input full scale | ±80 uA differential, 50 uA common mode per pin |
| source | 100 kOhm parallel 1 pF per pin, 200 ps edges |
| load | diode-connected pfet_01v8_lvt W20/L0.5 from VDD plus 0.3 pF per output; tester 1.0 V behind 1 kOhm and 5 pF on TEST |

## Curves at tt

![held output spectrum](plots/hd3_spectrum.png)

![end-point linearity](plots/linearity.png)

![step response](plots/step.png)

The step response shows the tracking output during phi1 and the held value during phi2. The tracking output settles to 0.32 uA in 7.06 ns at tt (step testbench of the same run), inside the first phi1.
