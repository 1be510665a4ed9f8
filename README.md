# MEISA-BAND

MEISA-BAND is a trimmed Gm-C band-pass hard macro on SKY130 for the receive path of a
powerline-communication modem. It is one fully differential second-order follow-the-leader
feedback (FLF) section, centred at 52 kHz with Q = 10 and 0 dB peak gain, and it is one of
the eight sections of a 45 to 60 kHz, 16th-order elliptic band-pass. Its centre frequency is
trimmed to within 1% from the pins by a 3-bit string code (coarse) and a 5-bit DAC code
(fine), and its peak gain to within 0.15 dB by a 5-bit gain code. Each transconductor is a
degenerated folded-cascode OTA, and a DAC step scales every Gm by the same factor, so Q and the
peak gain are set by device ratios. The gain code shortens the degeneration of gin alone, which
enters neither w0 nor Q. The datasheet
(doc/datasheet.md) gives the section, the cells and every figure.

```
 iref ──►┐
         ├─ iref_sel ──► bias ──► vbn vbp vbuf vg
 track_ref ┘ (on-chip reference, follows temperature)
 dac4..0 ──► idac ──► ib (g2, gf2, gin, gf1) and the vg replica currents
 str2..0 ──► string switches of every OTA
 gain4..0 ──► gain segment of gin's string
 pd ──► track_ref, bias and idac off, and with them every current
 buf_off ──► bias ──► vbuf to vss, followers off

 inp/inn ──►[gin]──►┬── V1 ── C1 ──┬──►[g2]──► V2 ── C2
                    ▲  ▲           │             │
                    │  └──[gf1]◄───┤             │
                    └─────[gf2]◄───┼─────────────┘
                                   ├──► v1p/v1n (to a following section)
                                   └──►[buffer]──► outp/outn ──► ADC
```

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V on vdd |
| inp, inn | analog input | differential input around vcm, 1 kOhm source per pin |
| outp, outn | analog output | V1 through source followers, one Vgs below V1, for an ADC of 2 pF per pin |
| v1p, v1n | analog output | unbuffered band-pass node V1 at vcm (2.4 mV below it at ss_cold), for the gin of a following section, no resistive load |
| vcm | analog input | 0.9 V common mode from the modem, to gates only |
| iref | current input | 1 uA sunk into the macro and used while iref_sel is low, dumped to vss inside the macro with iref_sel or pd high |
| iref_sel | digital input | low takes the bias from iref, high from the on-chip tracking reference |
| pd | digital input | high turns every current of the macro off (power-down) |
| buf_off | digital input | high turns the two output followers off |
| str2..str0 | digital input | string code, a higher code raises f0 |
| dac4..dac0 | digital input | DAC code, a higher code raises f0 |
| gain4..gain0 | digital input | gain code, a higher code raises the peak gain, code 16 gives gin the string of gf1 |

Every digital input takes CMOS levels through 1 kOhm. iref_sel, pd and buf_off low give
normal operation.

## Modes

| mode | iref_sel | pd | buf_off | on |
|---|---|---|---|---|
| normal | low | low | low | the section and its followers, biased from iref |
| buffer off | low | low | high | the section, for a section inside a cascade whose v1p/v1n feed the next gin |
| power-down | either | high | either | nothing |
| tracking reference | high | low | low | as normal, biased from the on-chip reference |

The datasheet (Modes) gives the supply current of each mode.

## Results

The figures below are from the last clean-clone run of .ci/run (Sign-off time), with meisa_core
drawn and extracted (capacitance only) and the other blocks as schematics. Every trimmed figure
is taken after the bench's own trim from the pins. The datasheet gives the corners, the rows of
the tracking mode and the figures behind each row.

| row | limit | result (extracted core) | bench | corners |
|---|---|---|---|---|
| f0_trimmed | within 1% | -0.31 (ff_cold) to +0.28% (ss_hot) | trim | all six |
| reference_match | 1 dB at most | 0.66 dB | reference | tt |
| mismatch_yield | 38 of 40 | 40 of 40 (f0 -0.35 to +0.34%, peak gain -0.033 to +0.043 dB) | trim, 40 samples | ss_cold |
| thd | -35 dBc at most | -58.3 dBc worst (ss_hot) | tone | all six |
| thd_typical_stretch | -45 dBc at most | -62.1 dBc | tone | tt |
| noise_typical | 400 uVrms at most | 257 uVrms | noise | tt |
| noise_slow_hot | 400 uVrms at most | 233 uVrms | noise | ss_hot |
| noise_slow_hot_cap_low | 400 uVrms at most | 312 uVrms | noise | ss_hot_cap_low |
| supply_current | 300 uA at most | 43.1 uA at DAC 31 | supply | tt |
| function | within 1 dB | -0.43 (ss_hot) to -0.10 dB (ff_hot) | tone | all six |
| function_typical | within 1 dB | -0.34 dB | tone | tt |
| cm_stability | 45 deg at least | 58.0 deg worst (ff_hot) | cmloop | all six |
| startup | 50 mV at most | 8.1 mV worst (ff_hot) | powerup | all six |
| f0_trimmed_extracted | within 1% | -0.31 to +0.28% | trim (signoff/meisa_core.toml) | tt and the four extremes |
| model_agreement | within 1% | -0.034 to -0.004% (model against the transistors at the trimmed codes) | model | all six |

The project's own rows of the gain code, the output stage, the peak gain, the supply term and
the modes:

| row | limit | result (extracted core) | bench | corners |
|---|---|---|---|---|
| peak_gain_trimmed | within 0.15 dB | -0.027 (ff_hot) to +0.022 dB (ss_cold) | trim | all six |
| peak_gain_samples | within 0.2 dB | -0.033 to +0.043 dB | trim, 40 samples | ss_cold |
| peak_gain_sigma | 0.12 dB at most | 0.022 dB | trim, 40 samples | ss_cold |
| gain_step | 0 to 0.15 dB | 0.049 (ff_cold) to 0.099 dB (ss_hot) at the landing code | trim | all six |
| gain_step_samples | 0 to 0.15 dB | 0.052 to 0.095 dB | trim, 40 samples | ss_cold |
| gain_reach_up, gain_reach_down | +0.7 dB, -0.7 dB at least | +0.78 / -0.76 dB (ff_cold) to +1.69 / -1.50 dB (ss_hot) | trim | all six |
| gain_f0_shift | within 0.1% | 0.003% at most | trim | all six |
| gain_probes | 2 at most | 1 or 2 | trim | all six |
| rout_ota_hi | 0.8 GOhm at least | 1.10 (ss_cold) to 1.49 GOhm (tt), schematic ota_hi at the codes of the extracted-core trim | model (ota bench) | all six |
| buffer_current | 5 uA at most | 3.9 to 4.0 uA per follower (schematic) | buffer | all six |
| buffer_gain | 0.97 at least | 0.985 to 0.986 (schematic) | buffer | all six |
| buffer_thd | -60 dBc at most | -103 dBc worst (schematic) | buffer | all six |
| supply_current_lean | 50 uA at most | 43.1 uA | supply | tt |
| supply_buf_off | 42 uA at most | 34.7 uA | supply_buf_off | tt |
| supply_pd, supply_pd_fast_hot | 0.1 uA, 2 uA at most | 0.00055 uA (tt), 0.030 uA (ff_hot) | supply_pd | tt, ff_hot |
| supply_term | within 0.3% | -0.07 to +0.02% (f0 from 1.8 to 1.62 V at 27 C, iref pin) | drift_supply | tt, ss_cold, ff_cold |
| wakeup | 50 mV at most | 8.1 mV worst (ff_hot) | wakeup | all six |
| wakeup_f0 | within 0.1% | +0.0002% | wakeup_tone | tt |

The datasheet (Tracking mode) gives the rows of the tracking mode and of power-down with
iref_sel high. All are met but two drift rows at 1.5%, which stand in signoff/pending after
three recorded attempts.

### Drift in the tracking mode

f0 after one trim at 27 C and 1.8 V, with the codes held over -40 to 85 C, 1.62 to 1.98 V and
the four crossings of the two (largest change, extracted core):

| part | largest change | worst point | run | row |
|---|---|---|---|---|
| tt, (5, 12, 14) | 1.49% | 85 C, 1.62 V | track_drift, last clean-clone sign-off run | drift_tracking_nominal, 1.5% (met here) |
| ss, (6, 22, 14) | 2.30% | 85 C, 1.62 V | the same | drift_tracking 3% (met), drift_tracking_nominal 1.5% (open) |
| ff, (2, 26, 16) | 2.04% | 85 C, 1.62 V | the same | the same |
| tt, forced (7, 7) | 2.78% | -40 C, 1.98 V | track_drift_codes, the same run | drift_tracking_codes, 1.5% (open) |
| tt, forced (2, 31) | 2.88% | 85 C, 1.62 V | the same | the same |
| 40 samples at tt | 1.21 to 3.41%, 7 over 3%; sigma 1.42% at -40 C, 0.76% at 85 C | | `make drift-samples` | budget 0.5% sigma (open, tracking_drift_sigma) |
| 10 samples at ss_cold, seed 7 | 1.92 to 2.996%; sigma 0.59% at -40 C, 0.34% at 85 C | | `make drift-samples-cold` | record |

The supply term, f0 from 1.8 to 1.62 V at 27 C, is -0.11% (tt), -0.20% (ss) and -0.12% (ff)
in the tracking mode and +0.02%, -0.07% and +0.02% with the iref pin (supply_term_tracking and
supply_term, 0.3%, met), since the bias master sink, its reference diode and the DAC's i_vg
source are self-cascodes. The code term is the weight of the string's R1 against the pairs'
share of 1/Gm: from 27 to -40 C R1 falls by 4.4% and the pairs' share rises by 7 to 10% under
one reference current, so f0 falls toward -40 C on the upper strings, where R1 weighs little,
and toward 85 C on the lower ones. At tt the samples' spread follows the string each part
lands on. The datasheet (Drift at fixed codes) gives every point and doc/tracking_law.rst the
attempts.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice,
OpenVAF, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failure is
listed in signoff/pending with its reason.

`make test` draws the core, compiles the model, runs the unit tests and then `signoff run` on
both configurations in signoff/ side by side, the section seven runs at a time and the drawn
core one. .ci/run is the CI job. It installs the Python packages into a virtual environment
under build/, runs `make test` and prints the wall and CPU time of the whole run.

    make test

### Sign-off time

The last clean-clone run (8 cores, empty HOME) took 22.0 minutes (1,318 s wall) and 7,114 s
user and 185 s system CPU. meisa_core ended SIGNOFF PASS. meisa_band ended SIGNOFF OPEN: its
spec check took 945 s and its planted faults 354 s, all five caught, and the two rows that
failed, drift_tracking_nominal and drift_tracking_codes, stand in signoff/pending with three
recorded attempts each. Two clean-clone runs before it, of the same rows and circuits, took
18.9 and 20.7 minutes (1,135 and 1,240 s wall, 5,977 and 6,603 s user CPU), and all three gave
the same figure in every row. The
project's CI run before these, of the same rows with every transient operating point 60 us
long, Sparse 1.3 and five and two runs at a time, took 44.8 minutes (2,689 s wall, 11,576 s
user CPU) and ended SIGNOFF FAIL on a pending row under which nothing failed any more. Design failures, Trim cost in CI, gives what changed. About 95 trims
run in a sign-off, each of 5 to 12 probes with the gain search and, at the corners, the reach
of the gain code; records/trim_codes.csv holds the trims of the last clean-clone run.

## Production trim

`make trim` trims the section at typical and prints its three codes, the trimmed f0, the peak
gain, the gain step and the number of probes. signoff shows a bench's output only when the bench ends, so the job
also follows the bench's log and shows each probe's codes, phase and gain as it runs.

    make trim

On a tester, `python3 -m meisa.trim --tester` runs the same search over standard input and
output. The datasheet (Production trim) describes the search and the tester's lines.

## Other runs

`make sim BENCH=tone CORNER=ss_hot` runs one bench at one corner, and `make blocks` runs the
block benches at every corner. The records outside CI are make targets, and their results,
failures included, are kept in doc/. The targets that draw a plot (`make plots`, `make drift`,
`make linearity`) need matplotlib, which .ci/run does not install, because CI draws none:

| target | record | document |
|---|---|---|
| `make reach` | f0 at every string code and DAC 0, 14 and 31, transistors | Trim range |
| `make calibration` | f0 at every code and the step sizes, model | Calibration |
| `make untrimmed` | f0 and peak gain at string 4, DAC 14 at every corner and over the mismatch samples | Untrimmed spread |
| `make linearity` | gain and THD against amplitude, 1 dB compression, at tt and ss_cold | Linearity |
| `make drift` | f0 and peak gain at fixed codes over temperature and supply, in both modes, at tt | Drift at fixed codes |
| `make drift-samples` | the tracking drift over 40 mismatch samples at tt | Drift at fixed codes |
| `make drift-samples-cold` | the tracking drift over 10 mismatch samples at ss_cold on a draw that the sign-off does not use | Drift at fixed codes |
| `make drift-codes` | the tracking drift at every string where parts land, DAC 0, 16 and 31, at tt | Drift at fixed codes |
| `make trim-seeds` | the trim of 40 mismatch samples at ss_cold in both modes on two draws that the sign-off does not use, with the step of the carry into the top gain bit | datasheet (Gain code) |
| `make toneprobe` | the 20 mV tester tone against the AC probe at tt | Design review, S1 |
| `make cascade` | the trim of a second section through the first, at tt | Cascade trim |
| `make crossings` | the shortest benches at two more crossings of the ranges | Crossings |
| `make supply-blocks` | idle supply current by block | datasheet |
| `make plots` | the trimmed response at every corner and the noise density | datasheet |
| `make trim-records` | records/trim_codes.csv from the last sign-off run | datasheet |

## Documents

| file | content |
|---|---|
| doc/datasheet.md | the section, modes, cells, characteristics, trim, drift, linearity, OTA figures, model, layout, planted faults and supply current |
| doc/design_review.rst | the review of the architecture and what covers each finding |
| doc/failures.rst | design failures met so far, with cause and fix |
| doc/tracking_study.rst | the reference level against T, IB/Gm and reach per corner, worked out before the circuit |
| doc/tracking_law.rst, doc/tracking_sensitivity.py | the tracking law at every trim code: the code term, the part's own term with the mismatch taken out of one group at a time, the attempts and what was kept |
| doc/trim_range.rst, doc/calibration.rst, doc/untrimmed.rst, doc/linearity.rst, doc/drift.rst, doc/cascade.rst, doc/crossings.rst | the records outside CI |
| records/trim_codes.csv | the codes, probes and phases of every trim of the last sign-off run |
| records/peak_gain_sigma/ | the three attempts on the sigma of the peak gain, with their runs |
| doc/peak_gain_budget.py, doc/sensitivity.py | the parts of the peak gain per corner from a sign-off run's model bench, and the spread of the peak gain with one group of devices' mismatch taken out |
