# MEISA-BAND datasheet

MEISA-BAND is one fully differential second-order FLF Gm-C band-pass section on SKY130,
centred at 52 kHz with Q = 10 and 0 dB peak gain. A 3-bit string code and a 5-bit DAC code
trim its centre frequency from the pins to within 1% of 52 kHz. The README gives the pins, the
main results and how to run the benches. Every figure here names its view and its bench:

- "extracted core" is the section with meisa_core drawn and extracted (capacitance only) and
  ota_lo, idac, bias, buffer and track_ref as schematics, with junction areas and estimated
  wire loads
- "schematic" is every block as schematic
- "model" is the model section of four Verilog-A OTAs (Model)

The sign-off figures come from the last clean-clone run of .ci/run (README, Sign-off), `signoff
run signoff/meisa_band.toml`. signoff's own table calls its rows "met on the schematic" because
the blocks other than meisa_core are not drawn. The decks at tt of every bench were read and
hold the extracted core. In the model bench the probes hold it too, the ota bench holds the
ota_hi schematic, and the model section holds the wiring read from the extracted core. Every
trimmed figure follows its bench's own trim from the pins, and figures at fixed codes are
marked untrimmed.

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.98 V | 85 C | low |
| ss_hot_cap_low | ss | 1.62 V | 85 C | res high, cap low |

"All corners" means these six, and "the five corners" the first five.

## Section

Each transconductor is a folded-cascode OTA with an nfet_01v8_lvt input pair whose sources
are joined by a string of triode nfet_01v8 units, so Gm = gm/(1 + gm R1). Minimum-length
switches under the string code bypass binary segments of the string. The DAC current sets
the pair's bias and, through a replica of the string biased from the same DAC, the string's
gate voltage vg. A DAC step therefore raises IB and lowers R1 together, and every Gm scales
by the same factor, so Q and the peak gain are set by device ratios.

C1 dV1/dt = gin Vin - gf1 V1 - gf2 V2 and C2 dV2/dt = g2 V1, so w0^2 = g2 gf2/(C1 C2),
w0/Q = gf1/C1 and the peak gain is gin/gf1. C1 and C2 are 10 pF of cap_mim_m3_1, g2 = gf2 =
3.27 uA/V and gin = gf1 = 0.327 uA/V.

## Modes

| mode | iref_sel | pd | buf_off | supply current, tt | at ff_hot | bench |
|---|---|---|---|---|---|---|
| normal | low | low | low | 43.6 uA | | supply |
| buffer off | low | low | high | 35.1 uA | | supply_buf_off |
| power-down | low | high | low | 0.00076 uA | 0.076 uA | supply_pd |
| power-down, tracking reference selected | high | high | low | 0.0010 uA | 0.112 uA | supply_pd |
| tracking reference | high | low | low | 2.9 uA above normal | | track_supply |

Every current is at string 4 and DAC 31, the highest DAC code, with the extracted core. The
figures of the first four rows come from `signoff sim signoff/meisa_band.toml BENCH --corner
CORNER --samples 0` runs at those corners, and the sign-off run gives the final ones. The
tracking row is from the last sign-off run (Tracking mode). The supply row of that run,
91.5 uA (README, Results), was taken with followers of 25 uA each.

pd high turns every current of the macro off. It gates only track_ref, bias and idac, which
feed every other block. No switch touches V1 or V2, because a leaking switch would set the
level of a 1 GOhm node, and the CM loops of the OTAs bring them back to vcm when pd falls. In
power-down the iref pin's current is dumped to vss inside the macro, and the pin sits at about
10 mV.

buf_off high turns only the two output followers off, by pulling their sink gate vbuf to vss
in bias. It is meant for a section inside a cascade whose v1p/v1n feed the next section's gin
(Cascade).

## Operating conditions

| quantity | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C, re-trimmed after every change of about 2 K with iref_sel low and of about 15 K with iref_sel high (Drift at fixed codes) |
| vcm | 0.9 V |
| iref | 1 uA, needed only with iref_sel low |
| source impedance | 1 kOhm per input pin |
| load | 2 pF per output pin (ADC input) |
| digital inputs | CMOS levels through 1 kOhm |

## Cells

| cell | function |
|---|---|
| ota_hi | degenerated folded-cascode OTA, Gm 3.27 uA/V after trim (g2, gf2) |
| ota_lo | ota_hi at a tenth of the current, each string element ten ota_hi units in series (gin, gf1) |
| idac | 5-bit binary current DAC, I = (72 + code) x 10 nA per OTA output, cascoded mirror tree |
| track_ref | constant-gm reference whose current follows the law that holds f0 over temperature, with its start-up and the iref_sel switches |
| bias | cascode gates from iref, string gate vg from the DAC-fed replicas, buffer sink gate |
| buffer | two nfet_01v8_lvt source followers with body tied to source, about 4 uA each |
| meisa_core | g2, gf2, C1 and C2, drawn by layout/meisa_core.tcl and simulated as extracted |
| meisa_band | the section |

pd reaches track_ref, bias and idac, and buf_off reaches bias. The section has no clocked
logic. Each code bit drives its own switches, and the few static gates that decode iref_sel and
pd sit beside the switches they drive, so there is no logic bench, no RTL and no digital flow.

## Characteristics after trim

The README (Results) gives the sign-off rows with their limits. Every figure in this section
is on the extracted core, from the last clean-clone sign-off run, by the bench named with it.

Each corner after its own trim:

| corner | codes (string, DAC) | probes | f0 error | peak gain | gain at 52 kHz | THD | CM margin | CM error | model f0 error |
|---|---|---|---|---|---|---|---|---|---|
| tt | (5, 12) | 6 | -0.29% | -0.05 dB | -0.36 dB | -64.4 dBc | 61.0 deg | 2.0 mV | -0.006% |
| ss_cold | (4, 29) | 6 | -0.11% | -0.37 dB | -0.47 dB | -71.2 dBc | 64.7 deg | 3.3 mV | -0.012% |
| ss_hot | (7, 6) | 8 | -0.22% | +0.09 dB | -0.53 dB | -59.9 dBc | 63.9 deg | 1.5 mV | -0.002% |
| ff_cold | (1, 29) | 7 | +0.12% | -0.40 dB | -0.41 dB | -79.5 dBc | 58.7 deg | 2.4 mV | -0.004% |
| ff_hot | (4, 30) | 6 | +0.08% | -0.26 dB | -0.28 dB | -71.1 dBc | 58.8 deg | 5.7 mV | -0.035% |
| ss_hot_cap_low | (5, 22) | 7 | -0.03% | -0.24 dB | -0.30 dB | -69.7 dBc | 61.8 deg | 1.5 mV | -0.007% |

The benches are trim, tone, cmloop, powerup and model in that order of columns. The peak gain
is read from the trim's AC sweep at the kept codes, and the gain at 52 kHz and the THD from the
tone bench with a 100 mV peak tone from power-up, which sits near the compression of the
section (Linearity). The trim, tone and model benches each find the codes again by their own
trim, and the codes were the same in every bench. The CM margin is the phase margin of the CM
loops of V1 and V2, and the CM error is the largest output CM error 200 us after a 10 us supply
ramp. cmloop and powerup are plain decks at string 4, DAC 16, so those two columns are at
those codes and not at the trimmed ones.

The extraction adds about 5% across C1 and C2, so the trim moves to higher codes than on the
schematic. ss_hot needs the top string code, where DAC 6 leaves 25 codes of reach above.

Over 40 mismatch samples at ss_cold (trim bench), every sample trimmed to within 3% in f0 and
1 dB in peak gain (40 of 40 against at least 38), on strings 4 and 5 with DAC codes 11 to 30:

| figure | min | mean | max | sigma |
|---|---|---|---|---|
| centre frequency error | -0.37% | -0.04% | +0.40% | 0.20% |
| peak gain | -0.88 dB | -0.31 dB | +0.60 dB | 0.28 dB |
| probes | 5 | 6.0 | 7 | |

These samples are other draws than in the sign-off before the tracking reference was added,
because the reference's devices come first in the netlist and every device after them draws
another mismatch. That run gave a peak gain of -0.81 to +0.11 dB with a sigma of 0.20 dB.
Another draw of 20 samples with the same netlist (`signoff sim signoff/meisa_band.toml trim
--corner ss_cold --samples 20 --seed 2`) gave -0.55 to -0.03 dB with a sigma of 0.14 dB, so
the wider spread belongs to this draw. Output resistance and peak gain gives the margin of the
worst sample to the limit.

![Trimmed response at every corner](response.png)

`make plots` (doc/plot_response.py) draws the response from the reference bench at every
corner, extracted core, with the ideal-Gm section of tt. The reference row is held at tt only.

![Output noise density](noise.png)

`make plots` (doc/plot_noise.py) draws the density from the noise bench at the three corners of
the noise rows, extracted core. The peak at f0 is the OTAs' noise shaped by the resonator.

## Tracking mode

With iref_sel high, track_ref takes the place of the iref pin. It is a constant-gm loop of
long nfet_01v8 stacks over about 1 MOhm of res_high_po, in moderate inversion, so that its
current follows the law that holds f0 at fixed codes (0.764, 0.902, 1, 1.125 and 1.224 of its
27 C value at -40, 0, 27, 60 and 85 C). It gives 1.00 uA at tt, 27 C. The same current feeds
the DAC reference as iref does, so the DAC still scales IB and R1 together. Tracking reference
study (doc/tracking_study.rst) gives the arithmetic that set its level, and Drift at fixed
codes gives how well it holds f0.

A kick device starts the loop from its zero-current state and is off once the loop runs. It
fires at power-up and when iref_sel rises, so a loop stopped with the supply up restarts when
iref_sel is pulsed low.

Its own figures (track_ref bench, schematic):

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
200 us after a 10 us supply ramp from its zero-current state. While iref_sel is low it draws
0.04 nA (tt) to 1.4 nA (ff_hot).

The rows of the tracking mode are the project's own, in signoff/meisa_band.toml, and run with
iref_sel high, the track_ref schematic and the extracted core:

| row | limit | result (extracted core) | bench | corners |
|---|---|---|---|---|
| f0_trimmed_tracking | within 1% | -0.29 to +0.11% | track_trim | all six |
| mismatch_yield_tracking | 19 of 20 | 20 of 20 (f0 -0.32 to +0.32%, peak gain -0.57 to +0.55 dB) | track_trim, 20 samples | ss_cold |
| degeneration_tracking | T 2.5 at least | 3.10 (ss_cold) to 6.89 | track_trim (ota bench at the trimmed codes) | all six |
| drift_tracking | 3% at most | 0.78% (tt), 1.19% (ss), 0.85% (ff) | track_drift | tt, ss_cold, ff_cold processes, trimmed at 27 C and 1.8 V |
| drift_tracking_stretch | 1.5% at most | 1.19% worst | track_drift | as above |
| function_tracking_slow_cold | within 1 dB | -0.94 dB | track_tone | ss_cold |
| thd_tracking_slow_cold | -35 dBc at most | -58.7 dBc | track_tone | ss_cold |
| startup_tracking | 50 mV at most | 7.7 mV worst (ff_hot) | track_powerup | all six |
| reference_startup_tracking | 1% at most | 0.00% | track_powerup | all six |
| reference_stability | 1 mV at most | 0 mV | track_ref (block, 50 ns steps) | all six |
| noise_tracking | 400 uVrms at most | 247 uVrms (tt), 299 uVrms (ss_hot_cap_low) | track_noise | tt, ss_hot_cap_low |
| supply_added_tracking | 5 uA at most | 2.9 uA (91.5 to 94.4 uA at DAC 31) | track_supply | tt |

Each corner after its own trim in the tracking mode (track_trim and track_powerup benches,
extracted core, T and IB/Gm from the ota bench at the trimmed codes):

| corner | codes (string, DAC) | f0 error | peak gain | T | IB/Gm | CM error |
|---|---|---|---|---|---|---|
| tt | (5, 12) | -0.11% | -0.05 dB | 3.82 | 0.24 V | 2.0 mV |
| ss_cold | (6, 24) | -0.16% | -0.20 dB | 3.10 | 0.17 V | 5.8 mV |
| ss_hot | (6, 27) | -0.10% | -0.17 dB | 3.49 | 0.27 V | 1.8 mV |
| ff_cold | (2, 24) | -0.29% | -0.33 dB | 6.32 | 0.29 V | 1.8 mV |
| ff_hot | (2, 26) | -0.16% | -0.27 dB | 6.89 | 0.47 V | 7.7 mV |
| ss_hot_cap_low | (5, 16) | +0.11% | -0.23 dB | 4.11 | 0.30 V | 1.8 mV |

The function row at ss_cold holds by only 0.06 dB. After the trim at ss_cold the reference
gives IB/Gm of 0.17 V, against 0.35 V with iref, and the 100 mV tone sits near the section's
compression (Tracking reference study). Of the 20 mismatch samples at ss_cold, 16 trimmed on
string 6 and 4 on string 7, and their peak gain has a sigma of 0.29 dB (0.20 dB with iref).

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

## Production trim

The trim reads only the pins. A tester applies a 52 kHz tone of 20 mV peak differential and
reads the phase of outp/outn against inp/inn, and a positive phase means f0 is above 52 kHz.
With the DAC at code 14 the string code is found. The search starts at string 5, where most
parts trim, and its neighbour on the side of 52 kHz, and checks that the phase rises from the
lower of the two to the upper. When the DAC can reach 52 kHz from the lower of the two neighbouring string
codes, that code is kept because it has the higher degeneration. The DAC code is then found
and the closer of its two neighbours is kept. A part that cannot reach 52 kHz stops with an
error.

Both searches narrow a bracket of codes. The next code is where tan(phase), which is near
linear in f0 and so in the code, crosses zero. It is found between the two probed ends, or
from one probed end and a slope, 0.14 per DAC code and for the string code the step between
the first two strings probed, or 1.7 where that step is smaller because the phase is clipped at
80 degrees. A guess that neither halves the bracket nor halves the smallest |tan(phase)| at
its ends is a miss, and two misses in a row are followed by a halving. In simulation each probe
is one operating point and one AC sweep of 22 points from 47.6 to 56 kHz, which gives the phase
at 52 kHz and, at the kept codes, the centre frequency and peak gain. In the last sign-off run
a trim took 6 to 8 probes at the corners and 5 to 7 (6.0 on average) on the 40 mismatch samples
(trim bench, extracted core). Design failures, Trim cost, gives the time of a probe.

Every probe of a trim runs in one ngspice process. The probe bench is loaded once, and each
probe sets the code sources to 0 or to the deck's vdd and runs the bench's analysis again,
from rest. The simulated section answers the same `apply string S dac D` lines as a tester,
and the trim reads its `gain_db phase_deg` answers with the same code. The trim bench prints
ngspice_runs, the number of ngspice processes it started, which is 1.

Each run of the trim bench writes trim_record.csv in its run folder, with a header and one line
that holds the corner, the sample (signoff's seed, empty at a plain corner), the kept codes, the
number of probes, the trimmed f0, its error, the peak gain, pass or fail (f0 within 3% and peak
gain within 1 dB), the error message of a trim that stopped, and the phase of each probe in
probe order as string:dac:phase_deg. A trim that stops still writes its line and exits
non-zero. After `signoff run signoff/meisa_band.toml`, `make trim-records` gathers the records
under build/signoff/meisa_band/spec/trim/ (one folder per corner, such as ss_cold, and per
mismatch sample, such as ss_cold_sample_7) into records/trim_codes.csv, failures included. A
missing, garbled or unexpected record stops it with an error and leaves the CSV as it was.

On a tester, `python3 -m meisa.trim --tester` runs the same search. For each probe it prints a
line such as `apply string 4 dac 14`, and the tester (or the modem) applies the codes and
answers with one line `gain_db phase_deg`, the gain and phase of outp/outn against inp/inn at
52 kHz. It ends by printing string_code, dac_code, probes, phase_deg and gain_db as
`name = value`. End of input, a line that is not two numbers, a value that is not finite or a
part that cannot be trimmed stops it with a message on stderr and a non-zero exit.

In the field the codes must follow the temperature, so the modem runs the same trim after each
change of the die temperature that Drift at fixed codes allows in its mode. Its DAC plays the
52 kHz tone of 20 mV peak differential into inp/inn, its ADC samples outp/outn and the tone,
and the phase of the fundamental of outp/outn against the tone answers each probe in place of
the tester's line. A probe needs the ring-down of the section, about 10 times 2Q/w0 or 0.6 ms,
and a few periods of the tone, so a trim of 5 to 8 probes takes under 10 ms. The codes that
`--tester` prints and the answers it reads are the reference for that firmware.

## Trim steps

The string code changes R1 in binary segments and the DAC code changes every bias current with
the string's gate drive, so both codes raise f0.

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
units. At DAC codes up to 6 on the upper strings it exceeds the 0.85% that the architecture
budgets, at every corner (6 to 19 of the 248 steps). Half of the largest LSB is 0.47%, so the
trim still lands within 1% (signoff/pending, dac_lsb). Every string step is at most 0.82 of its
string's fine span (budget 0.85).

The reach bench on transistors (`make reach`, schematic, Trim range) agrees on the steps. At
string 4 and DAC 14 its untrimmed f0 runs from 0.69 (ss_hot) to 1.27 (ff_cold) of 52 kHz, the
DAC step is 0.64 to 0.77% of f0 and the string steps are 8.7 to 20.1%. Its f0 is 2.5 to 4%
higher than the calibration's because the schematic lacks the core's extracted capacitance.

## Cascade

A section inside a cascade has no input pins of its own, because its inp/inn are the v1p/v1n
of the section before. It is trimmed with its own buffer and the buffer of the section before
it on, and each probe reads the phase of its outputs against the outputs of the section before.
Those are the V1 that drives its gin, through a follower identical to its own, so the phase is
zero at its own f0. Outside its trim, a section whose v1p/v1n feed the next gin can run with
buf_off high.

`make cascade` trims the second of two sections that way (cascade bench, tt, extracted core).
Both sections landed on string 5, DAC 12 in 6 probes each, the first at -0.33% and the second
at -0.29% with a peak gain of +0.05 dB. With both at their codes, the first section lies within
0.51 dB of the ideal-Gm section from 40 to 65 kHz. Cascade trim (doc/cascade.rst) gives the
record.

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
res and cap corner, drift_tracking row). Its worst point is 85 C at ss, -1.19%. The peak gain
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

## Buffer

The buffer drives the ADC's 2 pF per pin with two nfet_01v8_lvt source followers, each with
its body tied to its source in its own p-well, so that there is no body effect. Their sinks are
eight units a side, mirrored from one unit in bias.

| figure (buffer bench, schematic, 2 pF per pin) | every corner | limit |
|---|---|---|
| current per follower | about 4 uA | 5 uA at most |
| gain at 52 kHz | 0.985 to 0.986 | 0.97 at least |
| THD of the followers alone, 100 mV peak at 52 kHz | -103 to -111 dBc | -60 dBc at most |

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

In the same runs the string's overdrive vg - vs - Vt is 0.23 V at tt and 0.17 to 0.30 V over
the five corners, and ota_hi's folding sources hold 0.16 V of Vsd above Vdsat at tt and 0.11 to
0.20 V over the five corners.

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

## Model

model/ota.va is a Verilog-A model of the OTA for OpenVAF, and `make model` compiles it into
build/ota.osdi. Each output sources Gm times the input difference, passed through one zero or
one pole that gives Gm its excess phase at 52 kHz. Gm follows the input common mode, because
the string's gate voltage is set against vcm and a lower common mode raises the string's gate
drive. The outputs carry the differential output resistance and a capacitance to ground, and
the inputs a capacitance to ground. A conductance to the CMFB's own level holds the output
common mode, so V1 and V2 settle a few mV off vcm as they do on transistors.

| parameter | meaning | taken from (ota bench at the codes) |
|---|---|---|
| gm | output current per volt of input difference, each side | gm_hi_uav, gm_lo_nav |
| tlead, tlag | zero or pole of Gm, tan(excess phase)/w at 52 kHz | excess_phase_hi_deg, excess_phase_lo_deg |
| kcm | relative change of Gm per volt of input common mode | gm_cm_hi_pct_mv, gm_cm_lo_pct_mv |
| rout | differential output resistance | rout_diff_hi_gohm, rout_diff_lo_gohm |
| cout, cin | capacitance of each output and each input to ground, at 52 kHz | cout_*_ff, cin_*_ff |
| gcm, voff | CM conductance of each output, and the level where the CMFB sinks no current | gcm_*_uas, cm_offset_*_mv |

The model section (model/meisa_band.spice) is the FLF section with four model OTAs, C1 and C2
as the same cap_mim_m3_1 units as meisa_core, the wiring capacitance of V1 and V2 read from the
extracted core, the estimated routes of V1 outside the core, and the buffer as its gain and
input capacitance from the buffer bench.

The model bench (`python3 -m meisa.model`) trims the transistor section from its pins, runs
the ota bench (benches/ota_block.sp) at the trimmed codes and the buffer bench, builds the
model section from their figures and compares the model's f0 with the transistors' f0 at the
same codes. It prints every figure that the model was given.

## Model agreement

The model section of the model bench (model, extracted core) holds the extracted core's
wiring, 121 and 103 fF from v1p and v1n to other nets, 121 and 115 fF from v2p and v2n, and
504 and 509 fF across C1 and C2.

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

The loss does not move the phase at f0, so the trim is not biased by it. The buffer of that
run, with followers of 25 uA each, added -0.15 to -0.17 dB (buffer bench, schematic, 2 pF per
pin). At ss_cold the two together give -0.32 dB. The 40 mismatch samples at ss_cold have a mean
peak gain of -0.32 dB with the extracted core (trim bench) and -0.31 dB on the schematic, so
the mean is accounted for. The spread, a sigma of 0.20 dB extracted and 0.21 dB schematic,
comes from the gin to gf1 ratio.

Margin of the peak gain to the 1 dB limit of the mismatch yield at ss_cold:

| run | worst of the samples | margin | limit below the mean |
|---|---|---|---|
| trim bench, extracted core, 40 samples, before the tracking reference | -0.81 dB | 0.19 dB | 3.4 sigma |
| trim bench, extracted core, 40 samples, with track_ref in the netlist (other draws) | -0.88 dB | 0.12 dB | 2.5 sigma |
| trim bench, schematic, two draws of 40 samples | -0.85 dB | 0.15 dB | 3.3 sigma |

## Supply by block

Idle supply current by block at DAC 31, the highest code, string 4 (`make supply-blocks`,
supply_blocks bench, tt, extracted core). The sum equals the normal mode's 43.6 uA (Modes).

| block | current |
|---|---|
| buffer, two followers | 8.0 uA |
| idac | 14.9 uA |
| meisa_core (g2, gf2) | 13.8 uA |
| bias | 5.6 uA |
| gin and gf1 | 1.3 uA |
| total | 43.6 uA |

## Layout

meisa_core is drawn by one Magic script, layout/meisa_core.tcl, from the kit's device
generators. `make layout` writes build/gds/meisa_core.gds and `make layout-png` the picture.
The two OTAs sit side by side, each in its own p+ guard ring, with the NMOS mirror array at the
bottom, the input quad (A B B A with end dummies) and the interleaved string above it, and the
PMOS array in the n-well at the top. C1 and C2 are rows of eight 24.84 um MIM units below the
OTAs, each net holding four top and four bottom plates.

![meisa_core layout](meisa_core_layout.png)

| figure (signoff extract, capacitance only) | value |
|---|---|
| area | 37,100 um2 (218.7 x 170 um) |
| wiring capacitance | 3.20 pF in all |
| v1p, v1n to vss | 79.9, 79.0 fF |
| v2p, v2n to vss | 82.6, 82.0 fF |
| extra capacitance across C1, C2 | 504, 509 fF (about 5% of each, trimmed out) |

signoff/meisa_core.toml signs the core off as a drawn block. In the last clean-clone run of
.ci/run it ended SIGNOFF PASS, with zero DRC errors in the kit's KLayout deck and in Magic, an
LVS match of 182 devices and 15 ports, and the row f0_trimmed_extracted met at tt and the four
extremes (-0.29 to +0.12%, the section with the extracted core and its other blocks as
schematics).

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy, and each must make
its row fail.

| fault | configuration | slip | row that fails |
|---|---|---|---|
| cmfb_sign | meisa_band | the CM folding tops of ota_hi take their gate from the sense side of the CMFB, in the schematic and the layout alike, so LVS still matches | startup |
| mim_unit_missing | meisa_core | one MIM unit of C1 is left out of the layout script | lvs |
| dac_bits_crossed | meisa_band | dac4 and dac3 are crossed where meisa_band connects the DAC, outside the blocks that the ota bench simulates | model_agreement |
| reference_startup_missing | meisa_band | the kick device of track_ref is left out, so nothing lifts its loop out of the zero-current state | startup_tracking |
| pd_switch_on_pgate | meisa_band | the pd pull-down in bias is drawn on the PMOS master's gate instead of on iref, so the PMOS mirrors of bias run in power-down | supply_pd |

The first four were caught in the last clean-clone run. With cmfb_sign the startup row failed
at all six corners, with V1 or V2 858 to 1042 mV off vcm (powerup bench, extracted core). With
mim_unit_missing LVS failed on xc1b1, of 2468 um2 in the schematic against 1851 um2 drawn. With
dac_bits_crossed the trim completes at every corner, but the model is given the ota bench's
figures at the codes that the trim reports, so model_agreement failed at tt (-5.6%, DAC 8
reported) and at ss_hot_cap_low (-5.0%, DAC 14 reported). With reference_startup_missing the
startup_tracking row failed at ss_hot on a patched copy, with V2 697 mV off vcm and the
reference at 20 pA (track_powerup bench, extracted core).
