# MEISA-BAND datasheet

MEISA-BAND is one fully differential second-order FLF Gm-C band-pass section on SKY130,
centred at 52 kHz with Q = 10 and 0 dB peak gain. A 3-bit string code and a 5-bit DAC code
trim its centre frequency from the pins to within 1% of 52 kHz. Every figure names its view
and its bench:

- "extracted core" is the section with meisa_core drawn and extracted (capacitance only) and
  ota_lo, idac, bias and buffer as schematics, with junction areas and estimated wire loads
- "schematic" is every block as schematic
- "model" is the model section of four Verilog-A OTAs (MEISA-BAND, Model)

The sign-off figures come from the clean-clone run of .ci/run named in MEISA-BAND (Results),
`signoff run signoff/meisa_band.toml`. "All corners" means tt, ss_cold, ss_hot, ff_cold,
ff_hot and the crossing ss_hot_cap_low. Every trimmed figure follows its bench's own trim from
the pins, and figures at fixed codes are marked untrimmed.

## Pins

| pin | direction | level |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | 0 V |
| inp, inn | analog input | differential signal around vcm; 100 mV peak for the distortion rows, 1 dB compression at 151 mV peak (tt) |
| outp, outn | analog output | V1 through source followers, 0.52 to 0.64 V below V1, into 2 pF per pin |
| v1p, v1n | analog output | V1 at vcm (2.4 mV below it at ss_cold), for the gin of a following section, no resistive load |
| vcm | analog input | 0.9 V from the modem, gates only |
| iref | current input | 1 uA sunk into the macro; with iref_sel high it flows to vss inside the macro |
| iref_sel | digital input | CMOS level through 1 kOhm; low takes the bias from iref, high from the tracking reference |
| str2..str0 | digital input | string code, CMOS levels, higher code raises f0 |
| dac4..dac0 | digital input | DAC code, CMOS levels, higher code raises f0 |

## Operating conditions

| quantity | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C; with iref_sel low re-trimmed after every change of about 2 K, with iref_sel high after about 15 K (Drift at fixed codes) |
| vcm | 0.9 V |
| iref | 1 uA, needed only with iref_sel low |
| source impedance | 1 kOhm per input pin |
| load | 2 pF per output pin (ADC input) |
| code pins | CMOS levels through 1 kOhm |

## Characteristics after trim

Every figure in this section is on the extracted core, from the clean-clone sign-off run with
`signoff run signoff/meisa_band.toml`, by the bench named in its row.

| figure | condition | min | tt | max | limit | bench |
|---|---|---|---|---|---|---|
| centre frequency error | all corners | -0.29% | -0.29% | +0.12% | within 1% | trim |
| peak gain | all corners | -0.40 dB | -0.05 dB | +0.09 dB | | trim |
| gain at 52 kHz, 100 mV peak tone from power-up | all corners | -0.53 dB | -0.36 dB | -0.28 dB | within 1 dB | tone |
| THD, 100 mV peak at 52 kHz | all corners | -79.5 dBc | -64.4 dBc | -59.9 dBc | -35 dBc at most | tone |
| deviation from the ideal-Gm section, 40 to 65 kHz | tt | | 0.46 dB | | 1 dB at most | reference |
| output noise, 10 to 200 kHz | tt, ss_hot, ss_hot_cap_low | 224 uVrms | 247 uVrms | 297 uVrms | 400 uVrms at most | noise |
| idle supply current at DAC 31 | tt | | 91.5 uA | | 300 uA at most | supply |
| CM loop phase margin, V1 and V2, string 4, DAC 16 | all corners | 58.7 deg | 61.0 deg | 64.7 deg | 45 deg at least | cmloop |
| output CM error 200 us after a 10 us ramp, string 4, DAC 16 | all corners | 1.5 mV | 2.0 mV | 5.7 mV | 50 mV at most | powerup |
| model f0 against the transistors at the trimmed codes | all corners | -0.035% | -0.006% | -0.002% | within 1% | model |

Over 40 mismatch samples at ss_cold (trim bench, extracted core), every sample trimmed to within
3% in f0 and 1 dB in peak gain (40 of 40 against at least 38):

| figure | min | mean | max | sigma |
|---|---|---|---|---|
| centre frequency error | -0.37% | -0.04% | +0.40% | 0.20% |
| peak gain | -0.88 dB | -0.31 dB | +0.60 dB | 0.28 dB |
| probes | 5 | 6.0 | 7 | |

These samples are other draws than in the sign-off before the tracking reference was added,
because the reference's devices come first in the netlist. That run gave a peak gain of
-0.81 to +0.11 dB with a sigma of 0.20 dB. Another draw of 20 samples with the same netlist
(trim bench, `--seed 2`) gave -0.55 to -0.03 dB with a sigma of 0.14 dB, so the wider spread
belongs to this draw.

Each corner after its own trim (extracted core):

| corner | codes (string, DAC) | probes | f0 error | peak gain | gain at 52 kHz | THD | CM margin | CM error | model f0 error |
|---|---|---|---|---|---|---|---|---|---|
| tt | (5, 12) | 6 | -0.29% | -0.05 dB | -0.36 dB | -64.4 dBc | 61.0 deg | 2.0 mV | -0.006% |
| ss_cold | (4, 29) | 6 | -0.11% | -0.37 dB | -0.47 dB | -71.2 dBc | 64.7 deg | 3.3 mV | -0.012% |
| ss_hot | (7, 6) | 8 | -0.22% | +0.09 dB | -0.53 dB | -59.9 dBc | 63.9 deg | 1.5 mV | -0.002% |
| ff_cold | (1, 29) | 7 | +0.12% | -0.40 dB | -0.41 dB | -79.5 dBc | 58.7 deg | 2.4 mV | -0.004% |
| ff_hot | (4, 30) | 6 | +0.08% | -0.26 dB | -0.28 dB | -71.1 dBc | 58.8 deg | 5.7 mV | -0.035% |
| ss_hot_cap_low | (5, 22) | 7 | -0.03% | -0.24 dB | -0.30 dB | -69.7 dBc | 61.8 deg | 1.5 mV | -0.007% |

The peak gain is read from the trim's AC sweep at the kept codes, and the gain at 52 kHz from
the tone bench at 100 mV peak, which sits near the compression of the section (Linearity).
The benches are trim, tone, cmloop, powerup and model in that order of columns. The trim,
tone and model benches each find the codes again by their own trim, and the codes were the
same in every bench. cmloop and powerup are plain decks at string 4, DAC 16, so their two
columns are at those codes and not at the trimmed ones.

![Trimmed response at every corner](response.png)

`make plots` (doc/plot_response.py) draws the response from the reference bench at every
corner, extracted core, with the ideal-Gm section of tt. The reference row is held at tt only.

![Output noise density](noise.png)

`make plots` (doc/plot_noise.py) draws the density from the noise bench at the three corners of
the noise rows, extracted core. The peak at f0 is the OTAs' noise shaped by the resonator.

## Tracking mode

With iref_sel high the bias comes from track_ref, a constant-gm reference whose current
follows the law that holds f0 at fixed codes. Its own figures (track_ref bench, schematic):

| corner | output | law error, -40 to 85 C | 1.62 to 1.98 V | supply current |
|---|---|---|---|---|
| tt | 1.002 uA | 1.29% | 0.36% | 2.71 uA |
| ss_cold | 0.682 uA | 1.97% | 0.45% | 1.84 uA |
| ss_hot | 1.069 uA | 1.97% | 0.36% | 2.88 uA |
| ff_cold | 0.898 uA | 2.08% | 0.41% | 2.44 uA |
| ff_hot | 1.465 uA | 2.08% | 0.38% | 4.00 uA |

The law error is the largest departure of I(T)/I(27 C) from the needed law, in current. f0
follows the current at about 0.65% per percent. The output spreads by 1.35% (tt) and 1.98%
(ss_cold) over 20 mismatch samples. The loop's gate is still to 0 mV at every corner in steps
of 50 ns (reference_stability), and the reference settles within 0.01% of its final current
200 us after a 10 us supply ramp from its zero-current state.

Each corner after its own trim in the tracking mode (track_trim and track_powerup benches,
extracted core; T and IB/Gm from the ota bench at the trimmed codes):

| corner | codes (string, DAC) | f0 error | peak gain | T | IB/Gm | CM error |
|---|---|---|---|---|---|---|
| tt | (5, 12) | -0.11% | -0.05 dB | 3.82 | 0.24 V | 2.0 mV |
| ss_cold | (6, 24) | -0.16% | -0.20 dB | 3.10 | 0.17 V | 5.8 mV |
| ss_hot | (6, 27) | -0.10% | -0.17 dB | 3.49 | 0.27 V | 1.8 mV |
| ff_cold | (2, 24) | -0.29% | -0.33 dB | 6.32 | 0.29 V | 1.8 mV |
| ff_hot | (2, 26) | -0.16% | -0.27 dB | 6.89 | 0.47 V | 7.7 mV |
| ss_hot_cap_low | (5, 16) | +0.11% | -0.23 dB | 4.11 | 0.30 V | 1.8 mV |

At ss_cold the 100 mV tone gives -0.94 dB at 52 kHz and -58.7 dBc of THD (track_tone bench),
inside the 1 dB of the function row by only 0.06 dB, because IB/Gm after trim is half of its
value with iref. Output noise is 247 uVrms at tt and 299 uVrms at ss_hot_cap_low (track_noise).
Over 20 mismatch samples at ss_cold every sample trimmed within 3% and 1 dB (track_trim bench):
f0 -0.32 to +0.32%, peak gain -0.57 to +0.55 dB with a sigma of 0.29 dB (0.20 dB with iref),
16 of them on string 6 and 4 on string 7.

## Untrimmed spread

At the nominal codes, string 4 and DAC 14, before any trim (`make untrimmed`, untrimmed bench,
extracted core). Untrimmed spread gives the record.

| corner | f0 / 52 kHz | peak gain |
|---|---|---|
| tt | 0.888 | -0.18 dB |
| ss_cold | 0.909 | -0.32 dB |
| ss_hot | 0.663 | -0.34 dB |
| ff_cold | 1.239 | -0.07 dB |
| ff_hot | 0.909 | -0.10 dB |
| ss_hot_cap_low | 0.832 | -0.34 dB |

| 40 mismatch samples at ss_cold | min | mean | max | sigma |
|---|---|---|---|---|
| f0 / 52 kHz | 0.858 | 0.908 | 0.972 | 0.024 |
| peak gain | -0.84 dB | -0.33 dB | +0.05 dB | 0.19 dB |

The samples are the same 40 fixed seeds as the mismatch yield row.

## Trim

The string code changes R1 in binary segments and the DAC code changes every bias current with
the string's gate drive, so both codes raise f0. The production trim is described in
MEISA-BAND (Production trim). In the sign-off run it took 6 to 8 probes at the corners and 5 to 7 (5.9 on
average) on the 40 mismatch samples (trim bench, extracted core).

Step sizes at every corner, from the model at all 256 codes (`make calibration`, calibration
bench, model with figures from the ota bench at each code and the extracted core's wiring).
Calibration gives the tables per string and the f0 of every code at tt.

| corner | reach, f0 / 52 kHz | DAC LSB, % of f0 | mean LSB | fine span, DAC 0 to 31 | string steps | monotonic in both codes |
|---|---|---|---|---|---|---|
| tt | 0.538 to 1.572 | 0.54 to 0.92% | 0.69% | 22.6 to 25.6% | 8.8 to 19.8% | yes |
| ss_cold | 0.552 to 1.604 | 0.54 to 0.92% | 0.69% | 22.6 to 25.9% | 8.7 to 19.5% | yes |
| ss_hot | 0.400 to 1.182 | 0.51 to 0.90% | 0.66% | 21.6 to 24.7% | 8.9 to 20.3% | yes |
| ff_cold | 0.755 to 2.165 | 0.55 to 0.94% | 0.71% | 23.2 to 26.4% | 8.6 to 18.9% | yes |
| ff_hot | 0.550 to 1.597 | 0.51 to 0.92% | 0.68% | 22.4 to 25.1% | 8.8 to 19.5% | yes |
| ss_hot_cap_low | 0.502 to 1.483 | 0.51 to 0.90% | 0.66% | 21.6 to 24.7% | 8.9 to 20.3% | yes |

The DAC LSB falls with the code, because each code adds the same current to a base of 72
units.
At DAC codes up to 6 on the upper strings it exceeds the 0.85% that the architecture budgets,
at every corner (6 to 19 of the 248 steps). Half of the largest LSB is 0.47%, so the trim still
lands within 1% (signoff/pending, dac_lsb). Every string step is at most 0.82 of its string's fine span (budget 0.85).

The reach bench on transistors (`make reach`, schematic, Trim range) agrees on the steps. Its
f0 is 2.5 to 4% higher because the schematic lacks the core's extracted capacitance.

## Drift at fixed codes, untrimmed

The section was trimmed at 27 C and 1.8 V, and the codes were held while the temperature and
then the supply moved, once with iref_sel low and once high (`make drift`, drift and
track_drift benches, tt, extracted core). Both trims landed on string 5, DAC 12. Every figure
is untrimmed and is the change of f0 from its value at 27 C and 1.8 V.

| condition | iref pin | tracking reference |
|---|---|---|
| -40 C, 1.8 V | +19.34% | -0.57% |
| 0 C, 1.8 V | +6.86% | -0.03% |
| 60 C, 1.8 V | -7.21% | -0.33% |
| 85 C, 1.8 V | -12.01% | -0.78% |
| 27 C, 1.62 V | -0.48% | -0.73% |
| 27 C, 1.98 V | +0.27% | +0.43% |
| f0 at 27 C, 1.8 V | 51.85 kHz | 51.94 kHz |

The tracking reference holds f0 within 1.19% at the ss process and 0.85% at ff as well
(track_drift bench at ss_cold and ff_cold, each trimmed at 27 C and 1.8 V on its own process,
res and cap corner; drift_tracking row). Its worst point is 85 C at ss, -1.19%. The peak gain
moves by 0.1 dB at most in either mode.

![f0 against temperature at fixed codes in both modes](drift.png)

`make drift` (doc/plot_drift.py) draws the plot from the two benches.

The trim leaves up to half a DAC step, about 0.35%, so the drift may use 0.65% before the 1%
row is missed. With iref_sel low, Gm of ota_hi falls by a factor of 1.35 from -40 to 85 C,
because R1 rises with temperature while the DAC current stays flat, and the section must be
re-trimmed after every change of about 2 K near -40 C and 3 K near 85 C. With iref_sel high the
steepest slope is 0.02% per kelvin (ss, above 27 C), so a re-trim is needed after a change of
about 30 K, and a trim at 27 C holds from -40 to 60 C at all three processes. Over 40 mismatch
samples at tt the largest change is 0.68 to 2.63% (mean 1.40%, `make drift-samples`), widest
at -40 C, so in the field the section should be re-trimmed after a change of about 15 K. The
supply is not part of this interval, because the modem trims at its own supply. Drift at
fixed codes explains the record.

## Linearity

Gain and THD at 52 kHz against the input amplitude after trim (`make linearity`, linearity
bench, extracted core):

| input, peak differential | 20 mV | 100 mV | 150 mV | 200 mV | 300 mV | 500 mV | 1 V |
|---|---|---|---|---|---|---|---|
| gain at tt, (5, 12) | -0.07 dB | -0.36 dB | -1.05 dB | -2.02 dB | -4.72 dB | -8.98 dB | -14.83 dB |
| THD at tt | -91.6 dBc | -64.4 dBc | -59.7 dBc | -56.7 dBc | -47.3 dBc | -41.2 dBc | -38.6 dBc |
| gain at ss_cold, (4, 29) | -0.38 dB | -0.47 dB | -0.73 dB | -1.33 dB | -4.20 dB | -8.48 dB | -14.31 dB |
| THD at ss_cold | -95.5 dBc | -71.2 dBc | -67.2 dBc | -62.3 dBc | -48.3 dBc | -42.4 dBc | -39.0 dBc |

| figure | tt | ss_cold |
|---|---|---|
| input 1 dB compression point | 151 mV peak | 202 mV peak |
| output at that point | 134 mV peak | 172 mV peak |
| dynamic range, compression point against the noise row | 51.7 dB | not run |

The section compresses long before its THD reaches the -35 dBc of the THD row. Each OTA sees
about the input amplitude, and the signal current of a degenerated pair cannot exceed the IB
of its source sinks. As Gm times the input peak approaches IB (about 0.33 V at the tt codes),
the Gm of g2 and gf2 for the fundamental falls and the section detunes downward. At Q = 10 a
2.5% fall of f0 costs 1 dB at 52 kHz, so the compression point lies near half of IB/Gm.
Linearity gives the whole record and the mechanism.

![Gain and THD against amplitude](linearity.png)

`make linearity` (doc/plot_linearity.py) draws the plot from the two linearity runs.

## OTA figures

At the nominal codes, string 4 and DAC 14 (ota bench, schematic, `make blocks`):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ota_hi Gm | 3.11 uA/V | 3.52 uA/V | 2.59 uA/V | 3.87 uA/V | 2.85 uA/V |
| ota_lo Gm | 309 nA/V | 342 nA/V | 257 nA/V | 381 nA/V | 289 nA/V |
| hi to lo Gm ratio | 10.08 | 10.28 | 10.10 | 10.15 | 9.89 |
| ota_hi T = IB R1/(2 Ut) | 4.6 | 5.2 | 4.7 | 4.7 | 4.2 |
| ota_lo T | 4.7 | 5.3 | 4.7 | 4.8 | 4.1 |
| ota_hi output resistance, differential | 0.41 GOhm | 0.41 GOhm | 0.35 GOhm | 0.33 GOhm | 0.31 GOhm |
| ota_lo output resistance, differential | 4.39 GOhm | 2.74 GOhm | 2.80 GOhm | 3.84 GOhm | 5.52 GOhm |
| ota_hi excess phase at 52 kHz | -0.04 deg | -0.03 deg | -0.04 deg | -0.04 deg | -0.05 deg |
| ota_lo excess phase at 52 kHz | 0.61 deg | 0.58 deg | 0.86 deg | 0.40 deg | 0.58 deg |

A positive excess phase is a lead of the output current. ota_lo leads because the source
capacitance of its pair bypasses its 2 MOhm string, and the lead exceeds the 0.5 deg that the
architecture budgets at every corner but ff_cold (signoff/pending, ota_lo_phase). It biases the
trim probe by about 0.07% of f0.

At the trimmed codes of each corner, with the figures that the model was given (model bench,
ota_hi schematic in the ota bench, extracted core in the section):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_cap_low |
|---|---|---|---|---|---|---|
| codes (string, DAC) | (5, 12) | (4, 29) | (7, 6) | (1, 29) | (4, 30) | (5, 22) |
| ota_hi Gm | 3.49 uA/V | 3.86 uA/V | 3.90 uA/V | 3.11 uA/V | 3.12 uA/V | 3.11 uA/V |
| ota_lo Gm | 347 nA/V | 376 nA/V | 388 nA/V | 308 nA/V | 320 nA/V | 308 nA/V |
| ota_hi T | 3.8 | 5.6 | 2.3 | 7.6 | 4.7 | 4.1 |
| ota_lo T | 3.9 | 5.7 | 2.3 | 7.6 | 4.5 | 4.1 |
| ota_hi output resistance | 0.42 GOhm | 0.33 GOhm | 0.36 GOhm | 0.25 GOhm | 0.21 GOhm | 0.29 GOhm |
| ota_lo output resistance | 4.34 GOhm | 2.51 GOhm | 2.62 GOhm | 3.63 GOhm | 4.90 GOhm | 2.62 GOhm |
| ota_hi excess phase | -0.05 deg | -0.02 deg | -0.07 deg | -0.03 deg | -0.04 deg | -0.04 deg |
| ota_lo excess phase | 0.27 deg | 0.56 deg | -0.17 deg | 0.78 deg | 0.56 deg | 0.41 deg |
| ota_hi Gm against input CM | -0.28%/mV | -0.30%/mV | -0.21%/mV | -0.36%/mV | -0.25%/mV | -0.23%/mV |
| ota_lo Gm against input CM | -0.29%/mV | -0.31%/mV | -0.21%/mV | -0.37%/mV | -0.26%/mV | -0.23%/mV |
| ota_hi output CM level from vcm | -0.6 mV | -3.8 mV | -0.5 mV | -1.8 mV | -1.3 mV | -1.5 mV |
| ota_lo output CM level from vcm | +24.3 mV | +7.0 mV | +23.5 mV | +23.5 mV | +40.6 mV | +21.7 mV |
| ota_hi CM conductance, each output | 6.00 uS | 7.94 uS | 4.99 uS | 7.92 uS | 6.09 uS | 5.87 uS |
| ota_lo CM conductance, each output | 0.39 uS | 0.53 uS | 0.31 uS | 0.56 uS | 0.41 uS | 0.36 uS |
| ota_hi input capacitance | 37 fF | 36 fF | 41 fF | 33 fF | 34 fF | 35 fF |
| ota_lo input capacitance | 23 fF | 22 fF | 25 fF | 20 fF | 21 fF | 21 fF |
| ota_hi output capacitance | 215 fF | 244 fF | 244 fF | 189 fF | 189 fF | 190 fF |
| ota_lo output capacitance | 8.2 fF | 8.8 fF | 8.6 fF | 8.0 fF | 7.8 fF | 8.6 fF |
| buffer gain | 0.9817 | 0.9803 | 0.9806 | 0.9821 | 0.9824 | 0.9806 |
| buffer input capacitance | 3.0 fF | 2.9 fF | 2.9 fF | 3.0 fF | 3.0 fF | 2.9 fF |

T stays at 2.3 or more after trim at every corner. The output capacitance of ota_hi is mostly
its two 0.2 pF CM compensation capacitors. ota_lo's low-gain CMFB leaves its outputs 7 to
41 mV above vcm, but on V1 it is outweighed by gf2, whose CM conductance is ten times larger,
so V1 sits within a few mV of vcm.

## Model agreement

The model bench (model, extracted core) trims the transistor section, runs the ota and buffer
benches at the trimmed codes and builds the model section from the figures above and from the
extracted core's wiring: 121 and 103 fF from v1p and v1n to other nets, 121 and 115 fF from
v2p and v2n, and 504 and 509 fF across C1 and C2.

| corner | codes | transistor f0 | model f0 | model f0 error | transistor peak gain | model peak gain |
|---|---|---|---|---|---|---|
| tt | (5, 12) | 51850 Hz | 51846 Hz | -0.006% | -0.05 dB | -0.09 dB |
| ss_cold | (4, 29) | 51943 Hz | 51937 Hz | -0.012% | -0.37 dB | -0.32 dB |
| ss_hot | (7, 6) | 51887 Hz | 51886 Hz | -0.002% | +0.09 dB | -0.07 dB |
| ff_cold | (1, 29) | 52062 Hz | 52059 Hz | -0.004% | -0.40 dB | -0.27 dB |
| ff_hot | (4, 30) | 52040 Hz | 52022 Hz | -0.035% | -0.26 dB | -0.22 dB |
| ss_hot_cap_low | (5, 22) | 51987 Hz | 51983 Hz | -0.007% | -0.24 dB | -0.23 dB |

The row model_agreement asks for 1%. The peak gain is not a row of the model and agrees
within 0.17 dB. Before the model carried Gm against input common mode and the CMFB levels, its
f0 was 0.95% low at ss_cold (Design failures, Model f0 off at ss, -40 C).

The planted fault dac_bits_crossed crosses dac4 and dac3 where meisa_band connects the DAC.
The trim still completes, and the model, which takes its figures from the ota bench at the
codes the trim reports, then misses by -5.6% at tt and -5.0% at ss_hot_cap_low.

## Output resistance and peak gain

The differential output resistance of ota_hi is 0.31 to 0.41 GOhm and that of ota_lo 2.7 to
5.5 GOhm over the five corners (ota bench, schematic, string 4, DAC 14). Across C1 the
outputs of gf2, gin and gf1 add a conductance of 1/R(ota_hi) + 2/R(ota_lo), and across C2 the
output of g2 adds 1/R(ota_hi). With C1 = C2 both add to the damping term gf1, so w0/Q rises
and the peak gain falls by the same fraction.

| corner | added to gf1 | Q | peak gain |
|---|---|---|---|
| tt | 1.6% | -1.6% | -0.14 dB |
| ss_cold | 1.7% | -1.7% | -0.15 dB |
| ss_hot | 2.0% | -2.0% | -0.17 dB |
| ff_cold | 2.0% | -2.0% | -0.18 dB |
| ff_hot | 2.1% | -2.0% | -0.18 dB |

The loss does not move the phase at f0, so the trim is not biased by it. The buffer adds
-0.15 to -0.17 dB (buffer bench, schematic, 2 pF per pin). At ss_cold the two together give
-0.32 dB. The 40 mismatch samples at ss_cold have a mean peak gain of -0.32 dB with the
extracted core (trim bench) and -0.31 dB on the schematic, so the mean is accounted for. The
spread, a sigma of 0.20 dB extracted and 0.21 dB schematic, comes from the gin to gf1 ratio.

Margin of the peak gain to the 1 dB limit of the mismatch yield at ss_cold:

| run | worst of the samples | margin | limit below the mean |
|---|---|---|---|
| trim bench, extracted core, 40 samples, before the tracking reference | -0.81 dB | 0.19 dB | 3.4 sigma |
| trim bench, extracted core, 40 samples, with track_ref in the netlist (other draws) | -0.88 dB | 0.12 dB | 2.5 sigma |
| trim bench, schematic, two draws of 40 samples | -0.85 dB | 0.15 dB | 3.3 sigma |

## Layout and supply

![meisa_core layout](meisa_core_layout.png)

meisa_core holds g2, gf2, C1 and C2 in 218.7 x 170 um (37,100 um2). Its layout, extraction and
sign-off are described in MEISA-BAND (Layout).

Idle supply current by block at DAC 31, the highest code, string 4 (`make supply-blocks`,
supply_blocks bench, tt, extracted core; the sum equals the supply row's 91.5 uA):

| block | current |
|---|---|
| buffer, two followers | 53.9 uA |
| idac | 14.9 uA |
| meisa_core (g2, gf2) | 13.8 uA |
| bias | 7.6 uA |
| gin and gf1 | 1.3 uA |
| total | 91.5 uA |

With iref_sel high the supply current at DAC 31 is 94.4 uA at tt, 2.9 uA more (track_supply
bench, extracted core). The tracking reference itself draws 2.7 uA at tt, including its
1.0 uA output, 1.8 uA at ss_cold and 4.0 uA at ff_hot, and 0.04 nA (tt) to 1.4 nA (ff_hot)
while iref_sel is low (track_ref bench, schematic).
