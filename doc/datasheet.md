# MEISA-BAND datasheet

MEISA-BAND is one fully differential second-order FLF Gm-C band-pass section on SKY130,
centred at 52 kHz with Q = 10 and 0 dB peak gain. A 3-bit string code and a 5-bit DAC code
trim its centre frequency from the pins to within 1% of 52 kHz, and a 5-bit gain code trims its
peak gain to within 0.15 dB. The README gives the pins, the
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
3.27 uA/V and gf1 = 0.327 uA/V. gin runs at 0.94 of gf1's current, which gives it about 0.975 of
gf1's Gm and centres the peak gain at gain code 16 (Output resistance and peak gain).

The gain code trims gin alone. gin enters neither w0 nor Q, so the code moves the peak gain
and leaves f0 where the string and DAC codes put it. Each string half of ota_lo gives up one of
its ten elements to a gain segment between the two halves' centres, which holds two string
units and 31 gain units, the string unit made 0.46 um long. A bit of 1 bypasses its part, so a
higher code lowers gin's R1 and raises the peak gain. At code 16 the segment holds the 20 string
units that the halves gave up. gf1 is the same cell with its gain pins held at code 16, so gin
and gf1 carry the same string there at every string code, which is the ratio the section had
before the gain code. The two top bits are thermometer-coded by their switches: three segments
of 8 units are bypassed by gain3 or gain4, by gain4, and by gain3 and gain4, so every carry
trades 8 units for 7 and cannot step backwards on a part whose units scatter.

## Modes

| mode | iref_sel | pd | buf_off | supply current, tt | at ff_hot | bench |
|---|---|---|---|---|---|---|
| normal | low | low | low | 43.6 uA | 44.2 uA | supply |
| buffer off | low | low | high | 35.1 uA | 35.5 uA | supply_buf_off |
| power-down | low | high | low | 0.00055 uA | 0.030 uA | supply_pd |
| power-down, tracking reference selected | high | high | low | 0.00079 uA | 0.067 uA | supply_pd |
| tracking reference | high | low | low | 2.8 uA above normal | | track_supply |

Every current is at string 4 and DAC 31, the highest DAC code, with the extracted core, from
the last clean-clone sign-off run at tt. The ff_hot column is from `signoff sim` runs of the
same benches at ff_hot (supply and supply_buf_off) and from that sign-off run (supply_pd).

After pd falls, with the supply already up and the nodes where power-down left them, the
output CM is within 0.7 to 7.3 mV of vcm 200 us later at every corner (wakeup bench, string 4,
DAC 16), and within 1.8 to 7.5 mV with iref_sel high (track_wakeup bench, tt, ss_cold,
ff_hot). In power-down V1 sits at 0.79 V at tt, 0.43 V at ss_hot and at the rail at ff_hot.
The codes hold through power-down, and the trimmed f0 after wake-up differs from the one
before by -0.0015% at tt (wakeup_tone bench, the phase of a 20 mV tone over four periods
before pd rises and after it falls).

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
| ota_lo | ota_hi at a tenth of the current, each string element ten ota_hi units in series, with the gain segment between the halves (gin, and gf1 at gain code 16) |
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

| corner | codes (string, DAC, gain) | probes (f0 + gain) | f0 error | peak gain | gain at 52 kHz | THD | CM margin | CM error | model f0 error |
|---|---|---|---|---|---|---|---|---|---|
| tt | (5, 12, 14) | 5 + 2 | -0.20% | +0.021 dB | -0.34 dB | -62.1 dBc | 61.5 deg | 4.5 mV | -0.009% |
| ss_cold | (4, 29, 19) | 5 + 2 | -0.01% | +0.022 dB | -0.12 dB | -64.7 dBc | 65.9 deg | 1.0 mV | -0.008% |
| ss_hot | (7, 6, 13) | 7 + 2 | +0.28% | -0.025 dB | -0.43 dB | -58.3 dBc | 64.1 deg | 3.6 mV | -0.004% |
| ff_cold | (2, 15, 15) | 8 + 2 | -0.31% | +0.006 dB | -0.35 dB | -64.0 dBc | 59.5 deg | 5.4 mV | -0.013% |
| ff_hot | (4, 28, 13) | 5 + 2 | +0.05% | -0.027 dB | -0.10 dB | -65.4 dBc | 58.0 deg | 8.1 mV | -0.034% |
| ss_hot_cap_low | (5, 21, 15) | 5 + 1 | -0.11% | -0.002 dB | -0.12 dB | -65.9 dBc | 61.8 deg | 3.6 mV | -0.023% |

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
1 dB in peak gain (40 of 40 against at least 38), on strings 4 and 5 with DAC codes 10 to 31
and gain codes 14 to 21:

| figure | min | mean | max | sigma |
|---|---|---|---|---|
| centre frequency error | -0.35% | -0.04% | +0.34% | 0.19% |
| peak gain at gain code 16, before the gain search | -0.35 dB | -0.11 dB | +0.21 dB | 0.14 dB |
| peak gain after trim | -0.033 dB | -0.001 dB | +0.043 dB | 0.022 dB |
| probes of the f0 search | 4 | 4.8 | 6 | |
| probes of the gain search | 1 | 1.8 | 2 | |

Every device added to the netlist before another changes that device's mismatch draw, so these
samples are other draws than in the sign-off runs before the gain code and the self-cascodes
of bias and idac were added. Output
resistance and peak gain gives the margin of the worst sample to the limit.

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
| f0_trimmed_tracking | within 1% | -0.30 (ff_cold) to +0.31% (ss_cold) | track_trim | all six |
| mismatch_yield_tracking | 19 of 20 | 20 of 20 (f0 -0.33 to +0.32%, peak gain -0.030 to +0.036 dB) | track_trim, 20 samples | ss_cold |
| peak_gain_trimmed_tracking | within 0.15 dB | -0.018 (ff_cold) to +0.020 dB (tt) | track_trim | all six |
| peak_gain_samples_tracking | within 0.2 dB | -0.030 to +0.036 dB | track_trim, 20 samples | ss_cold |
| gain_step_tracking | 0 to 0.15 dB | 0.050 (ff_cold) to 0.091 dB (ss_hot) | track_trim | all six |
| gain_step_samples_tracking | 0 to 0.15 dB | 0.049 to 0.118 dB | track_trim, 20 samples | ss_cold |
| gain_reach_up_tracking, gain_reach_down_tracking | +0.7 dB, -0.7 dB at least | +0.78 / -0.76 dB (ff_cold) to +1.44 / -1.30 dB (ss_hot) | track_trim | all six |
| degeneration_tracking | T 2.5 at least | 2.95 (ss_cold) to 6.56 | track_trim (ota bench at the trimmed codes) | all six |
| drift_tracking | 3% at most | 1.49% (tt), 2.30% (ss), 2.04% (ff) | track_drift | tt, ss_cold, ff_cold processes, trimmed at 27 C and 1.8 V |
| drift_tracking_nominal | 1.5% at most | the same, open (signoff/pending) | track_drift | as above |
| drift_tracking_codes | 1.5% at most | 2.78% at (7, 7), 2.88% at (2, 31), open (signoff/pending) | track_drift_codes | tt |
| supply_term_tracking | within 0.3% | -0.11% (tt), -0.20% (ss), -0.12% (ff) | track_drift | tt, ss_cold, ff_cold |
| function_tracking_slow_cold | within 1 dB | -0.80 dB | track_tone | ss_cold |
| thd_tracking_slow_cold | -35 dBc at most | -56.6 dBc | track_tone | ss_cold |
| startup_tracking | 50 mV at most | 8.1 mV worst (ff_hot) | track_powerup | all six |
| reference_startup_tracking | 1% at most | 0.00% | track_powerup | all six |
| reference_stability | 1 mV at most | 0 mV | track_ref (block, 50 ns steps) | all six |
| noise_tracking | 400 uVrms at most | 257 uVrms (tt), 312 uVrms (ss_hot_cap_low) | track_noise | tt, ss_hot_cap_low |
| supply_added_tracking | 5 uA at most | 2.8 uA (43.1 to 45.9 uA at DAC 31) | track_supply | tt |

The drift rows hold the largest f0 change over -40 and 85 C, 1.62 and 1.98 V and their four
crossings, with the codes of a trim at 27 C and 1.8 V. Drift at fixed codes gives the points.

Each corner after its own trim in the tracking mode (track_trim and track_powerup benches,
extracted core, T and IB/Gm from the ota bench at the trimmed codes):

| corner | codes (string, DAC, gain) | f0 error | peak gain | T | IB/Gm | CM error |
|---|---|---|---|---|---|---|
| tt | (5, 12, 14) | -0.10% | +0.020 dB | 3.68 | 0.24 V | 4.5 mV |
| ss_cold | (6, 23, 15) | +0.31% | -0.006 dB | 2.95 | 0.17 V | 1.1 mV |
| ss_hot | (6, 26, 15) | -0.19% | -0.011 dB | 3.29 | 0.27 V | 3.7 mV |
| ff_cold | (2, 25, 15) | -0.30% | -0.018 dB | 5.99 | 0.28 V | 5.4 mV |
| ff_hot | (2, 28, 16) | +0.24% | -0.015 dB | 6.56 | 0.46 V | 8.1 mV |
| ss_hot_cap_low | (5, 15, 15) | -0.07% | -0.012 dB | 3.84 | 0.30 V | 3.7 mV |

The function row at ss_cold holds by 0.20 dB. After the trim at ss_cold the reference gives
IB/Gm of 0.17 V, against 0.35 V with iref, and the 100 mV tone sits near the section's
compression (Tracking reference study). Of the 20 mismatch samples at ss_cold, 17 trimmed on
string 6 and 3 on string 7, on gain codes 12 to 18. Their peak gain at gain code 16 ran from
-0.19 to +0.42 dB (sigma 0.14 dB), and after the gain search from -0.030 to +0.036 dB (sigma
0.020 dB).

## Untrimmed spread

At the nominal codes, string 4 and DAC 14, before any trim (`make untrimmed`, untrimmed bench,
extracted core). Untrimmed spread gives the record.

| corner | f0 / 52 kHz | peak gain |
|---|---|---|
| tt | 0.888 | +0.02 dB |
| ss_cold | 0.903 | -0.16 dB |
| ss_hot | 0.663 | -0.11 dB |
| ff_cold | 1.239 | +0.15 dB |
| ff_hot | 0.920 | +0.18 dB |
| ss_hot_cap_low | 0.831 | -0.05 dB |

| 40 mismatch samples at ss_cold | min | mean | max | sigma |
|---|---|---|---|---|
| f0 / 52 kHz | 0.810 | 0.895 | 0.951 | 0.029 |
| peak gain | -0.48 dB | -0.19 dB | +0.15 dB | 0.15 dB |

The samples are the same 40 fixed seeds as the mismatch yield row.

## Production trim

The trim reads only the pins. A tester applies a 52 kHz tone of 20 mV peak differential and
reads the phase of outp/outn against inp/inn, and a positive phase means f0 is above 52 kHz.
With the DAC at code 14 the string code is found. The search starts at string 5, where most
parts trim, and its neighbour on the side of 52 kHz, and checks that the phase rises from the
lower of the two to the upper. When the DAC can reach 52 kHz from the lower of the two neighbouring string
codes, that code is kept because it has the higher degeneration. The DAC code is then found
and the closer of its two neighbours is kept. A part that cannot reach 52 kHz stops with an
error. Every probe of these two searches is at gain code 16.

The gain code is found last, at the kept string and DAC codes. Near f0 a second-order section
gives |H| = H0 cos(phase), so the peak gain is read as |H|/cos(phase) from the probe that the
DAC search kept. |H| alone would read 0.04 dB low at half a DAC step from 52 kHz. gin's Gm goes
as U/(U - (g - 16)) at gain code g, with U, gin's R1 + 2Ut/IB in gain units, about 24 (10 - s)
on string s. The code that brings the reading to 0 dB with that U is probed first. Its reading
gives U again, and the second probe is at the code computed with the measured U or, where the
two agree, at the first code's neighbour toward 0 dB, so that the step is measured at the
landing code. Of the probed codes the one nearest 0 dB is kept. A part that stays more than
half a step from 0 dB at code 0 or 31 stops with an error. The gain search adds one or two
probes.

Both searches narrow a bracket of codes. The next code is where tan(phase), which is near
linear in f0 and so in the code, crosses zero. It is found between the two probed ends, or
from one probed end and a slope, 0.14 per DAC code and for the string code the step between
the first two strings probed, or 1.7 where that step is smaller because the phase is clipped at
80 degrees. A guess that neither halves the bracket nor halves the smallest |tan(phase)| at
its ends is a miss, and two misses in a row are followed by a halving. In simulation each probe
is one operating point and one AC sweep of 22 points from 47.6 to 56 kHz, which gives the phase
at 52 kHz and, at the kept codes, the centre frequency and peak gain. In the last clean-clone
sign-off run the f0 search took 5 to 8 probes at the corners and 4 to 6 (4.8 on average) on
the 40 mismatch samples, and the gain search one or two more (trim bench, extracted core).
Design failures, Trim cost and Trim cost in CI, give the time of a probe.

Every probe of a trim runs in one ngspice process. The probe bench is loaded once, and each
probe sets the code sources to 0 or to the deck's vdd and runs the bench's analysis again,
from rest. The simulated section answers the same `apply string S dac D gain G` lines as a tester,
and the trim reads its `gain_db phase_deg` answers with the same code. The trim bench prints
ngspice_runs, the number of ngspice processes it started, which is 1.

Each run of the trim bench writes trim_record.csv in its run folder, with a header and one line
that holds the corner, the sample (signoff's seed, empty at a plain corner), the three kept
codes, the number of probes of the f0 search and of the gain search, the trimmed f0, its error,
the peak gain, the gain step at the landing code, pass or fail (f0 within 3% and peak gain
within 1 dB), the error message of a trim that stopped, the phase of each probe of the f0
search in probe order as string:dac:phase_deg, and each peak gain reading of the gain search
as gain:peak_db, code 16 first. A trim that stops still writes its line and exits
non-zero. After `signoff run signoff/meisa_band.toml`, `make trim-records` gathers the records
under build/signoff/meisa_band/spec/trim/ (one folder per corner, such as ss_cold, and per
mismatch sample, such as ss_cold_sample_7) into records/trim_codes.csv, failures included. A
missing, garbled or unexpected record stops it with an error and leaves the CSV as it was.

On a tester, `python3 -m meisa.trim --tester` runs the same search. For each probe it prints a
line such as `apply string 4 dac 14 gain 16`, and the tester (or the modem) applies the codes
and answers with one line `gain_db phase_deg`, the gain and phase of outp/outn against inp/inn
at 52 kHz. It ends by printing string_code, dac_code, gain_code, probes, gain_probes,
phase_deg and gain_db at the kept codes, the peak gain read there (peak_gain_db) and the gain
step (gain_step_db) as `name = value`. End of input, a line that is not two numbers, a value that is not finite or a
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
This record and the reach bench below were run before ota_hi's output resistance and the
buffer were reworked, and were not run again. The trims of the last sign-off run landed on
the same string codes at every corner but ff_cold (string 2 against 1).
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

### Gain code

The gain code changes only gin's R1, so its step follows the string code. On string s gin's
R1 + 2Ut/IB is about 24 (10 - s) gain units at code 16, and one code moves the peak gain by
about 8.7 dB over that. Figures at the codes of each corner's own trim, from the trim and
track_trim benches of the last clean-clone sign-off run (extracted core). The peak gain at
code 16 is the trim's reading there, and the reach is the peak gain of the probe's sweep at
codes 0 and 31 against code 16.

| corner | codes (string, DAC, gain) | peak gain at code 16 | after trim | step at the landing code | reach, code 0 / code 31 |
|---|---|---|---|---|---|
| tt | (5, 12, 14) | +0.17 dB | +0.021 dB | 0.072 dB | -1.09 / +1.16 dB |
| ss_cold | (4, 29, 19) | -0.17 dB | +0.022 dB | 0.064 dB | -0.95 / +1.00 dB |
| ss_hot | (7, 6, 13) | +0.27 dB | -0.025 dB | 0.099 dB | -1.50 / +1.69 dB |
| ff_cold | (2, 15, 15) | +0.05 dB | +0.006 dB | 0.049 dB | -0.76 / +0.78 dB |
| ff_hot | (4, 28, 13) | +0.17 dB | -0.027 dB | 0.064 dB | -0.98 / +1.03 dB |
| ss_hot_cap_low | (5, 21, 15) | +0.07 dB | -0.002 dB | 0.077 dB | -1.11 / +1.20 dB |
| tt, tracking | (5, 12, 14) | +0.17 dB | +0.020 dB | 0.071 dB | -1.09 / +1.16 dB |
| ss_cold, tracking | (6, 23, 15) | +0.07 dB | -0.006 dB | 0.082 dB | -1.19 / +1.29 dB |
| ss_hot, tracking | (6, 26, 15) | +0.08 dB | -0.011 dB | 0.091 dB | -1.30 / +1.44 dB |
| ff_cold, tracking | (2, 25, 15) | +0.03 dB | -0.018 dB | 0.050 dB | -0.76 / +0.78 dB |
| ff_hot, tracking | (2, 28, 16) | -0.01 dB | -0.015 dB | 0.053 dB | -0.81 / +0.83 dB |
| ss_hot_cap_low, tracking | (5, 15, 15) | +0.06 dB | -0.012 dB | 0.077 dB | -1.11 / +1.20 dB |

The rows hold the step to 0.15 dB and the reach to 0.7 dB each way. The thinnest margin is the
reach on string 2 (ff_cold and ff_hot), where gin's R1 is longest. The f0 moved by at most
0.003% between gain codes 0, 16, 31 and the kept code, against the 0.1% of gain_f0_shift. The
gain search took one or two probes after the reading at code 16.

Over the 40 mismatch samples at ss_cold of the same run (trim bench), the peak gain at code 16
ran from -0.35 to +0.21 dB with a sigma of 0.14 dB, and after the gain search from -0.033 to
+0.043 dB with a sigma of 0.022 dB. The parts landed on gain codes 14 to 21, with a step of
0.052 to 0.095 dB at the landing code, positive on every sample, in 1.8 probes on average. The
20 samples of the tracking mode (track_trim bench) landed on gain codes 12 to 18 at -0.030 to
+0.036 dB, with steps of 0.049 to 0.118 dB.

Two more draws of 40 samples at ss_cold, which no sign-off run uses (`make trim-seeds`,
signoff's seeds 7 and 11, trim_carry and track_trim_carry benches of the records
configuration, extracted core), trimmed every part in both modes. These benches are the trim
with one more probe, at gain code 15, and the carry step is the peak gain of the sweep at code
16 against code 15 at the kept string and DAC codes, the carry into the top bit:

| draw | mode | strings | gain codes | f0 error | peak gain after trim | sigma | step at the landing code | carry step, 15 to 16 |
|---|---|---|---|---|---|---|---|---|
| seed 7 | iref pin | 4, 5 | 14 to 23 | -0.36 to +0.32% | -0.036 to +0.039 dB | 0.019 dB | 0.041 to 0.091 dB | 0.035 to 0.117 dB |
| seed 11 | iref pin | 4, 5 | 12 to 25 | -0.35 to +0.26% | -0.035 to +0.030 dB | 0.021 dB | 0.052 to 0.088 dB | 0.024 to 0.107 dB |
| seed 7 | tracking | 6, 7 | 10 to 20 | -0.34 to +0.40% | -0.047 to +0.042 dB | 0.023 dB | 0.045 to 0.136 dB | 0.034 to 0.165 dB |
| seed 11 | tracking | 6, 7 | 9 to 19 | -0.31 to +0.44% | -0.052 to +0.052 dB | 0.024 dB | 0.031 to 0.126 dB | 0.015 to 0.128 dB |

Every part of the four draws lies within the 0.2 dB of peak_gain_samples, and within the
0.15 dB of the corners' rows too. The carry step is positive on all 160 parts, so the code is
monotonic through the carry. Its mean is 0.067 dB with the iref pin and 0.082 dB in the
tracking mode, with a sigma of 0.02 to 0.03 dB, about 0.3 of the step, as the thermometer-coded
top bits trade 8 units for 7. One part (seed 7, sample 11) has a carry step of 0.165 dB on
string 6 in the tracking mode, over the 0.15 dB of the step rows; such a part still lands
within half that step, 0.08 dB, of 0 dB. It landed on gain code 10, away from the carry.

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

The section was trimmed at 27 C and 1.8 V, and the codes were held while the temperature, the
supply and their four crossings moved, once with iref_sel low and once high (`make drift`,
drift and track_drift benches, tt, extracted core). Both trims landed on string 5, DAC 12,
gain 14. Every figure is untrimmed and is the change of f0 from its value at 27 C and 1.8 V.

| condition | iref pin | tracking reference |
|---|---|---|
| -40 C, 1.8 V | +18.57% | -0.67% |
| 0 C, 1.8 V | +6.66% | +0.01% |
| 60 C, 1.8 V | -7.09% | -0.45% |
| 85 C, 1.8 V | -11.86% | -1.02% |
| 27 C, 1.62 V | +0.02% | -0.11% |
| 27 C, 1.98 V | -0.15% | -0.03% |
| -40 C, 1.62 V | +18.76% | -0.58% |
| -40 C, 1.98 V | +18.29% | -0.81% |
| 85 C, 1.62 V | -11.99% | -1.49% |
| 85 C, 1.98 V | -11.96% | -0.98% |
| f0 at 27 C, 1.8 V | 51.89 kHz | 51.95 kHz |

The peak gain moves by 0.09 dB at most with the iref pin and 0.10 dB with the tracking
reference.

![f0 against temperature at fixed codes in both modes](drift.png)

`make drift` (doc/plot_drift.py) draws the plot from the two benches.

In the tracking mode at each process, trimmed at 27 C and 1.8 V on its own process, res and
cap corner, and at the extreme codes where parts land, forced without a trim (track_drift and
track_drift_codes benches of the last clean-clone sign-off run, extracted core):

| condition | tt, (5, 12, 14) | ss, (6, 22, 14) | ff, (2, 26, 16) | tt, forced (7, 7) | tt, forced (2, 31) |
|---|---|---|---|---|---|
| -40 C, 1.8 V | -0.67% | -0.12% | +0.20% | -2.74% | +1.30% |
| 0 C, 1.8 V | +0.01% | +0.23% | +0.28% | -0.70% | +0.67% |
| 60 C, 1.8 V | -0.45% | -0.71% | -0.62% | +0.25% | -1.08% |
| 85 C, 1.8 V | -1.02% | -1.50% | -1.20% | +0.11% | -2.01% |
| 27 C, 1.62 V | -0.11% | -0.20% | -0.12% | -0.20% | -0.14% |
| 27 C, 1.98 V | -0.03% | +0.02% | -0.04% | +0.04% | -0.05% |
| -40 C, 1.62 V | -0.58% | -0.13% | +0.30% | -2.77% | +1.39% |
| -40 C, 1.98 V | -0.81% | -0.19% | +0.05% | -2.78% | +1.14% |
| 85 C, 1.62 V | -1.49% | -2.30% | -2.04% | -0.37% | -2.88% |
| 85 C, 1.98 V | -0.98% | -1.41% | -1.15% | +0.22% | -1.98% |
| largest change | 1.49% | 2.30% | 2.04% | 2.78% | 2.88% |

The rows are drift_tracking (3%, met), drift_tracking_nominal and drift_tracking_codes (1.5%,
open, signoff/pending) and supply_term_tracking (0.3% at 1.62 V, met). With the iref pin f0
moves by +0.02% (tt), -0.07% (ss) and +0.02% (ff) from 1.8 to 1.62 V at the trimmed codes
(drift_supply bench, supply_term row).

The code term: Gm of each OTA is 1/(n (R1 + 2 Ut/IB)), and from 27 to -40 C the string's R1
falls by 4.4% while the pairs' share of 1/Gm rises by 7 to 10% at the same reference current
(ota bench). The weight of R1 is T, about 2 at string 7 and low DAC codes and about 6 at
string 2 and DAC 31, so f0 at fixed codes falls toward -40 C on the upper strings and toward
85 C on the lower ones. The two terms would hold under different current laws, and one DAC
code feeds both, so the reference's law is their compromise at the T of tt's codes (Tracking
law at every trim code, doc/tracking_law.rst). Over the whole grid of codes where parts land,
strings 2 to 7 at DAC 0, 16 and 31 (`make drift-codes`, drift_codes bench, tt, gain code 16),
the largest change with the crossings runs from 1.29% at (5, 0) to 3.07% at (7, 0), and the
change at 1.62 V from -0.32 to +0.04%; Drift at fixed codes (doc/drift.rst, On the cells as
built) gives every code.

Over mismatch samples in the tracking mode, each trimmed at 27 C and 1.8 V (track_drift bench,
extracted core):

| draw | parts | change at -40 C, mean and sigma | at 85 C | largest change with the crossings |
|---|---|---|---|---|
| tt, 40 samples (`make drift-samples`) | 13 on string 4, 27 on string 5 | -0.37%, 1.42% | -1.16%, 0.76% | 1.21 to 3.41%, 7 over 3% |
| ss_cold, 10 samples of seed 7 (`make drift-samples-cold`) | all on string 6 | -0.22%, 0.59% | -1.45%, 0.34% | 1.92 to 2.996% |

At tt the spread follows the string each part lands on: the 13 parts on string 4 rise by
1.47% at -40 C (sigma 0.40%) and fall by 2.14% at 85 C, the 27 on string 5 fall by 1.25% at
-40 C (sigma 0.70%) and by 0.68% at 85 C. The nominal part forced to those codes moves by only
+0.1 to +0.5% and -0.3 to -0.8% at -40 C, so the code term makes about a third of that split
and the part's own term the rest. The sigmas miss the 0.5% of the tracking-drift budget at
both ends, and 7 of the 40 parts drift by more than 3% (signoff/pending, tracking_drift_sigma).

The trim leaves up to half a DAC step, about 0.35%, so the drift may use 0.65% before the 1%
row is missed. With iref_sel low, Gm of ota_hi falls by a factor of 1.35 from -40 to 85 C,
because R1 rises with temperature while the DAC current stays flat, and the section must be
re-trimmed after every change of about 2 K near -40 C and 3 K near 85 C. With iref_sel high
the nominal part at tt moves by at most 0.02% per kelvin, but the worst of the 40 samples at
tt moves by about 0.04% per kelvin between 27 and 85 C, so in the field the section should
be re-trimmed after a change of about 15 K. The supply is not part of this interval, because
the modem trims at its own supply. Drift at fixed codes (doc/drift.rst) explains the record.

## Linearity

Gain and THD at 52 kHz against the input amplitude after trim (`make linearity`, linearity
bench, extracted core). This record was run before ota_hi's output resistance, the buffer and
the gin to gf1 ratio were reworked, and was not run again, so its gains at 100 mV differ from
the tone bench's in Characteristics after trim by up to 0.15 dB:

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

| figure (buffer bench, schematic, 2 pF per pin) | every corner | limit | row |
|---|---|---|---|
| current per follower | 3.91 to 4.09 uA | 5 uA at most | buffer_current |
| gain at 52 kHz | 0.9848 to 0.9861 | 0.97 at least | buffer_gain |
| THD of the followers alone, 100 mV peak at 52 kHz | -103.0 to -111.1 dBc | -60 dBc at most | buffer_thd |
| output level below V1 | 0.42 (ff_hot) to 0.55 V (ss_cold) | | |

At 4 uA gm/C of a follower into 2 pF stays above 5 MHz. The THD is read by ngspice's fourier over the last period of a
transient at 100 mV peak.

## OTA figures

At the nominal codes, string 4 and DAC 14 (ota bench, schematic, `make blocks`):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ota_hi Gm | 3.15 uA/V | 3.55 uA/V | 2.62 uA/V | 3.93 uA/V | 2.93 uA/V |
| ota_lo Gm (gin's branch) | 303 nA/V | 337 nA/V | 252 nA/V | 374 nA/V | 283 nA/V |
| ota_lo Gm (gf1's branch) | 311 nA/V | 345 nA/V | 258 nA/V | 384 nA/V | 290 nA/V |
| ota_hi T = IB R1/(2 Ut) | 4.6 | 5.1 | 4.7 | 4.6 | 4.1 |
| ota_lo T (gin's branch) | 4.4 | 5.0 | 4.4 | 4.5 | 3.9 |
| ota_hi output resistance, differential | 1.36 GOhm | 1.20 GOhm | 1.32 GOhm | 1.04 GOhm | 1.20 GOhm |
| ota_lo output resistance, differential | 9.6 GOhm | 6.3 GOhm | 6.7 GOhm | 7.9 GOhm | 11.5 GOhm |
| ota_hi excess phase at 52 kHz | -0.098 deg | -0.071 deg | -0.107 deg | -0.082 deg | -0.123 deg |
| ota_lo excess phase at 52 kHz | +0.61 deg | +0.58 deg | +0.85 deg | +0.39 deg | +0.57 deg |
| ota_hi folding sources, Vsd above Vdsat | 0.22 V | 0.26 V | 0.26 V | 0.18 V | 0.18 V |
| ota_hi PMOS cascodes, margin with the output 50 mV up | 0.41 V | 0.24 V | 0.17 V | 0.65 V | 0.59 V |
| ota_hi NMOS cascodes, margin with the output 50 mV down | 0.44 V | 0.43 V | 0.38 V | 0.50 V | 0.45 V |
| ota_hi branch sinks, Vds above Vdsat | 0.18 V | 0.23 V | 0.20 V | 0.17 V | 0.14 V |
| ota_hi source sinks, Vds above Vdsat | 0.21 V | 0.18 V | 0.19 V | 0.22 V | 0.24 V |
| string overdrive vg - vs - Vt | 0.23 V | 0.20 V | 0.30 V | 0.17 V | 0.25 V |

A positive excess phase is a lead of the output current. ota_lo leads because the source
capacitance of its pair bypasses its 2 MOhm string, and the lead exceeds the 0.5 deg that the
architecture budgets at every corner but ff_cold (signoff/pending, ota_lo_phase). It biases the
trim probe by about 0.07% of f0. ota_hi lags, mostly from its fold node (Output resistance and
peak gain). At the trimmed codes the lag exceeds the 0.1 deg that the architecture budgets at
tt, ss_hot, ff_hot and ss_hot_cap_low (signoff/pending, ota_hi_phase).

The margins are those of the output branch with each output 50 mV toward the cascode, so at
1.62 V and -40 C (ss_cold) ota_hi keeps 0.24 V on its PMOS cascodes and 0.43 V on its NMOS
cascodes, and 0.18 V or more on every current source. The architecture budgets 0.15 V.

At the trimmed codes of each corner, with the figures that the model was given (model bench,
ota_hi schematic in the ota bench, extracted core in the section):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_cap_low |
|---|---|---|---|---|---|---|
| codes (string, DAC) | (5, 12) | (4, 30) | (7, 6) | (2, 14) | (4, 27) | (5, 22) |
| ota_hi Gm | 3.54 uA/V | 3.92 uA/V | 3.94 uA/V | 3.18 uA/V | 3.18 uA/V | 3.15 uA/V |
| ota_lo Gm, gin | 341 nA/V | 373 nA/V | 379 nA/V | 302 nA/V | 308 nA/V | 303 nA/V |
| ota_lo Gm, gf1 | 349 nA/V | 381 nA/V | 391 nA/V | 310 nA/V | 316 nA/V | 310 nA/V |
| ota_hi T | 3.8 | 5.6 | 2.3 | 6.1 | 4.4 | 4.1 |
| ota_lo T, gin | 3.7 | 5.4 | 2.2 | 6.0 | 4.2 | 3.9 |
| ota_hi output resistance | 1.35 GOhm | 1.05 GOhm | 1.23 GOhm | 1.09 GOhm | 0.94 GOhm | 1.16 GOhm |
| ota_lo output resistance | 9.2 GOhm | 5.8 GOhm | 5.4 GOhm | 8.6 GOhm | 10.3 GOhm | 6.0 GOhm |
| ota_hi excess phase | -0.107 deg | -0.061 deg | -0.141 deg | -0.080 deg | -0.112 deg | -0.111 deg |
| ota_lo excess phase | +0.26 deg | +0.57 deg | -0.19 deg | +0.58 deg | +0.55 deg | +0.40 deg |
| ota_hi Gm against input CM | -0.28%/mV | -0.30%/mV | -0.21%/mV | -0.38%/mV | -0.26%/mV | -0.23%/mV |
| ota_lo Gm against input CM | -0.29%/mV | -0.31%/mV | -0.21%/mV | -0.40%/mV | -0.26%/mV | -0.23%/mV |
| ota_hi output CM level from vcm | +2.3 mV | -0.9 mV | +2.1 mV | +2.6 mV | +4.3 mV | +1.6 mV |
| ota_lo output CM level from vcm | +17.9 mV | +8.6 mV | +15.0 mV | +20.8 mV | +25.8 mV | +14.0 mV |
| ota_hi CM conductance, each output | 5.89 uS | 7.85 uS | 5.00 uS | 6.83 uS | 6.12 uS | 5.84 uS |
| ota_lo CM conductance, each output | 0.37 uS | 0.51 uS | 0.29 uS | 0.46 uS | 0.37 uS | 0.34 uS |
| ota_hi input capacitance | 37 fF | 36 fF | 41 fF | 34 fF | 34 fF | 35 fF |
| ota_lo input capacitance | 23 fF | 22 fF | 25 fF | 21 fF | 21 fF | 22 fF |
| ota_hi output capacitance | 351 fF | 394 fF | 391 fF | 316 fF | 313 fF | 315 fF |
| ota_lo output capacitance | 8.2 fF | 8.8 fF | 8.6 fF | 8.0 fF | 7.8 fF | 8.7 fF |
| buffer gain | 0.9856 | 0.9851 | 0.9848 | 0.9861 | 0.9856 | 0.9848 |
| buffer input capacitance | 2.8 fF | 2.8 fF | 2.7 fF | 2.9 fF | 2.9 fF | 2.7 fF |

T stays at 2.2 or more after trim at every corner. The output capacitance of ota_hi is mostly
its two 0.29 pF CM compensation capacitors. ota_lo's low-gain CMFB leaves its outputs 9 to
26 mV above vcm, but on V1 it is outweighed by gf2, whose CM conductance is fifteen times
larger, so V1 sits within a few mV of vcm.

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
| gm | output current per volt of input difference, each side | gm_hi_uav, gm_lo_nav (gin), gm_gf1_nav (gf1) |
| tlead, tlag | zero or pole of Gm, tan(excess phase)/w at 52 kHz | excess_phase_hi_deg, excess_phase_lo_deg |
| kcm | relative change of Gm per volt of input common mode | gm_cm_hi_pct_mv, gm_cm_lo_pct_mv |
| rout | differential output resistance | rout_diff_hi_gohm, rout_diff_lo_gohm |
| cout, cin | capacitance of each output and each input to ground, at 52 kHz | cout_*_ff, cin_*_ff |
| gcm, voff | CM conductance of each output, and the level where the CMFB sinks no current | gcm_*_uas, cm_offset_*_mv |

The model section (model/meisa_band.spice) is the FLF section with four model OTAs (gf1 with
its own Gm from its DAC branch, the others as their OTA), C1 and C2
as the same cap_mim_m3_1 units as meisa_core, the wiring capacitance of V1 and V2 read from the
extracted core, the estimated routes of V1 outside the core, and the buffer as its gain and
input capacitance from the buffer bench.

The model bench (`python3 -m meisa.model`) trims the transistor section from its pins, runs
the ota bench (benches/ota_block.sp) at the trimmed codes and the buffer bench, builds the
model section from their figures and compares the model's f0 with the transistors' f0 at the
same codes. It prints every figure that the model was given.

## Model agreement

The model section of the model bench (model, extracted core) holds the extracted core's
wiring, 139 and 130 fF from v1p and v1n to other nets, 145 and 137 fF from v2p and v2n, and
494 and 502 fF across C1 and C2.

| corner | codes | transistor f0 | model f0 | model f0 error | transistor peak gain | model peak gain |
|---|---|---|---|---|---|---|
| tt | (5, 12) | 51859 Hz | 51854 Hz | -0.010% | +0.14 dB | +0.05 dB |
| ss_cold | (4, 30) | 51955 Hz | 51947 Hz | -0.015% | -0.19 dB | -0.18 dB |
| ss_hot | (7, 6) | 51876 Hz | 51873 Hz | -0.005% | +0.27 dB | +0.07 dB |
| ff_cold | (2, 14) | 51981 Hz | 51974 Hz | -0.015% | +0.03 dB | +0.04 dB |
| ff_hot | (4, 27) | 52143 Hz | 52119 Hz | -0.046% | +0.14 dB | +0.11 dB |
| ss_hot_cap_low | (5, 22) | 52015 Hz | 52006 Hz | -0.018% | +0.06 dB | +0.01 dB |

The row model_agreement asks for 1%. The peak gain is not a row of the model and agrees
within 0.20 dB, the model being low at ss_hot, where the extracted core's excess phase exceeds
the schematic's that the model is given (Output resistance and peak gain). Before the model carried Gm against input common mode and the CMFB levels, its
f0 was 0.95% low at ss_cold (Design failures, Model f0 off at ss, -40 C).

## Output resistance and peak gain

The peak gain is gin/gf1 for ideal OTAs. On transistors it has five more parts, listed per
corner below at what is now gain code 16, from the model bench of the clean-clone sign-off run
before the gain code (doc/peak_gain_budget.py computes them from its logs). The gain code
trims their sum to 0 dB (Gain code).

- The ratio gin/gf1. gin runs at 0.94 of gf1's current, so its Gm is about 0.975 of gf1's.
- The output resistances. Across C1 the outputs of gf2, gin and gf1 add 1/R(ota_hi) +
  2/R(ota_lo), and across C2 the output of g2 adds 1/R(ota_hi). With C1 = C2 both add to the
  damping term gf1.
- The input common mode of gf1. gin's inputs sit at vcm, gf1's at V1, whose CM is the weighted
  CM level of the OTAs on it, and ota_lo's Gm falls by about 0.3% per mV of input CM.
- The excess phase of g2 and gf2. A lag of phi in each lowers the loop's damping by Q phi, so
  the peak gain rises by about 0.3 dB for 0.1 deg in each OTA. This is the term that follows
  the codes. After trim the fold node's lag goes as 1/(T + n), largest at ss_hot on string 7
  and smallest at ff_cold and ss_cold (Design failures, Peak gain following the string code).
  The column uses the schematic ota_hi of the ota bench.
- The buffer's gain.
- The rest, mostly the extracted core's extra excess phase over the schematic's.

| corner | codes | gin/gf1 | output resistance | input CM of gf1 | excess phase (schematic) | buffer | rest (extracted core) | peak gain |
|---|---|---|---|---|---|---|---|---|
| tt | (5, 12) | -0.22 dB | -0.04 dB | +0.10 dB (+4.0 mV) | +0.33 dB | -0.13 dB | +0.10 dB | +0.14 dB |
| ss_cold | (4, 30) | -0.20 dB | -0.05 dB | +0.01 dB (+0.2 mV) | +0.19 dB | -0.13 dB | +0.00 dB | -0.19 dB |
| ss_hot | (7, 6) | -0.26 dB | -0.04 dB | +0.06 dB (+3.4 mV) | +0.44 dB | -0.13 dB | +0.20 dB | +0.27 dB |
| ff_cold | (2, 14) | -0.20 dB | -0.06 dB | +0.17 dB (+4.8 mV) | +0.25 dB | -0.12 dB | -0.00 dB | +0.03 dB |
| ff_hot | (4, 27) | -0.20 dB | -0.06 dB | +0.15 dB (+6.6 mV) | +0.35 dB | -0.13 dB | +0.03 dB | +0.14 dB |
| ss_hot_cap_low | (5, 22) | -0.20 dB | -0.06 dB | +0.06 dB (+2.9 mV) | +0.34 dB | -0.13 dB | +0.05 dB | +0.06 dB |

The differential output resistance of ota_hi at the trimmed codes is 1.10 (ss_cold) to
1.49 GOhm (tt) (model bench, last clean-clone sign-off run), and 0.8 GOhm is the row
rout_ota_hi. Single-ended that is 0.55 to 0.75 GOhm,
short of the 1 GOhm of the architecture's OTA budget (signoff/pending, ota_hi_rout_single). It comes from W=6 L=12 folding sources, which keep 0.18 V or
more of Vsd above Vdsat at ff, 85 C, and W=16 L=2 PMOS and W=4 L=2 NMOS cascodes (OTA
figures). The fold and source nodes of g2 and gf2 lie together at the left of their rows in
meisa_core, which cut their wiring from 70 to 43 fF and from 42 to 30 fF and with it the part
of the excess phase that follows the codes.

| figure (trim and track_trim benches, extracted core, last clean-clone sign-off run) | result | limit | row |
|---|---|---|---|
| peak gain after trim, six corners | -0.027 (ff_hot) to +0.022 dB (ss_cold) | within 0.15 dB | peak_gain_trimmed |
| the same, tracking mode | -0.018 to +0.020 dB | within 0.15 dB | peak_gain_trimmed_tracking |
| peak gain of the 40 samples at ss_cold | -0.033 to +0.043 dB | within 0.2 dB | peak_gain_samples |
| the same, 20 samples of the tracking mode | -0.030 to +0.036 dB | within 0.2 dB | peak_gain_samples_tracking |
| sigma of the 40 samples | 0.022 dB | 0.12 dB at most | peak_gain_sigma |
| worst sample to the 1 dB limit of mismatch_yield | 0.96 dB | | |

Before the gain code the sigma was 0.160 dB and missed its budget after three recorded
attempts at sizing (records/peak_gain_sigma/). A sensitivity run over 12 samples at ss_cold,
string 4 and DAC 30, took the mismatch out of one group of devices at a time
(doc/sensitivity.py, schematic, the design before the gain code):

| mismatch taken out of | sigma | change, rms over the samples |
|---|---|---|
| none | 0.105 dB | 0.000 dB |
| ota_lo and idac | 0.062 dB | 0.066 dB |
| ota_lo sinks and bias, idac lo branches | 0.099 dB | 0.066 dB |
| ota_lo string | 0.086 dB | 0.077 dB |
| ota_lo pair | 0.131 dB | 0.036 dB |
| ota_lo folding sources and cascodes | 0.107 dB | 0.015 dB |
| ota_lo CMFB | 0.103 dB | 0.008 dB |
| ota_hi | 0.070 dB | 0.060 dB |
| ota_hi CMFB | 0.091 dB | 0.059 dB |
| ota_hi folding sources and cascodes | 0.101 dB | 0.032 dB |

The spread is shared by ota_lo's string, sinks and DAC branches and pair, and ota_hi's CMFB.
In ota_hi a mismatch of the CM sense pairs turns the differential output into a CM correction,
and a mismatch of the CM tops returns part of it as a differential output conductance of
either sign. Larger CM devices in ota_hi moved the sigma of these 12 samples only from 0.105
to 0.100 dB and cost the CM loop its phase margin (attempts 2 and 3). Before ota_lo's units
were lengthened its mirrors sat in weak inversion, and the same 12 samples gave a sigma of
0.146 dB (attempt 1). Because the spread comes from many groups, each part's peak gain is now
trimmed by the gain code instead.

## Supply by block

Idle supply current by block at DAC 31, the highest code, string 4 (`make supply-blocks`,
supply_blocks bench, tt, extracted core). The sum equals the normal mode's 43.6 uA (Modes).

| block | current |
|---|---|
| buffer, two followers | 8.0 uA |
| idac | 14.9 uA |
| meisa_core (g2, gf2) | 13.8 uA |
| bias | 5.6 uA |
| gin and gf1 | 1.2 uA |
| total | 43.6 uA |

## Layout

meisa_core is drawn by one Magic script, layout/meisa_core.tcl, from the kit's device
generators. `make layout` writes build/gds/meisa_core.gds and `make layout-png` the picture.
The two OTAs sit side by side, each in its own p+ guard ring, with the NMOS mirror array at the
bottom, the input quad (A B B A with end dummies) and the interleaved string above it, and the
PMOS array in the n-well at the top. The devices on the fold and source nodes sit together at
the left of their rows, because those nodes' capacitance sets the OTA's excess phase (Output
resistance and peak gain). C1 and C2 are rows of eight 24.84 um MIM units below the
OTAs, each net holding four top and four bottom plates.

![meisa_core layout](meisa_core_layout.png)

| figure (signoff extract, capacitance only) | value |
|---|---|
| area | 48,000 um2 (279.8 x 171.5 um) |
| wiring capacitance | 4.16 pF in all |
| v1p, v1n to vss | 92.6, 83.6 fF |
| v2p, v2n to vss | 93.9, 96.2 fF |
| extra capacitance across C1, C2 | 494, 502 fF (about 5% of each, trimmed out) |

signoff/meisa_core.toml signs the core off as a drawn block. In the last clean-clone run of
.ci/run it ended SIGNOFF PASS, with zero DRC errors in the kit's KLayout deck and in Magic, an
LVS match of 182 devices and 15 ports, and the row f0_trimmed_extracted met at tt and the four
extremes (-0.27 to +0.27%, the section with the extracted core and its other blocks as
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
| gain_bits_crossed | meisa_band | gain1 and gain0 are crossed where meisa_band connects gin, so the peak gain falls by one gain unit from each code 4k + 1 to the next and rises by two into and out of that pair | gain_step |

All five were caught in the last clean-clone run. With cmfb_sign the startup row failed at all
six corners, with V1 or V2 852 to 1054 mV off vcm (powerup bench, extracted core). With
mim_unit_missing LVS failed on xc1b1, of 2468 um2 in the schematic against 1851 um2 drawn. With
dac_bits_crossed the trim completes at every corner, but the model is given the ota bench's
figures at the codes that the trim reports, so model_agreement failed at two corners, worst at
tt (-5.8%). With reference_startup_missing the startup_tracking row failed at all six corners,
206 to 804 mV off vcm. With pd_switch_on_pgate the supply current in power-down was 11.6 uA at
tt against 0.1 uA (supply_pd bench, extracted core).
