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

The figures below are from the last clean-clone run of .ci/run (Sign-off), with meisa_core
drawn and extracted (capacitance only) and the other blocks as schematics. Every trimmed figure
is taken after the bench's own trim from the pins. The datasheet gives the corners, the rows of
the tracking mode and the figures behind each row.

| row | limit | result (extracted core) | bench | corners |
|---|---|---|---|---|
| f0_trimmed | within 1% | -0.27 to +0.27% | trim | all six |
| reference_match | 1 dB at most | 0.55 dB | reference | tt |
| mismatch_yield | 38 of 40 | 40 of 40 (f0 -0.37 to +0.37%, peak gain -0.49 to +0.23 dB) | trim, 40 samples | ss_cold |
| thd | -35 dBc at most | -59.3 dBc worst (ss_hot) | tone | all six |
| thd_typical_stretch | -45 dBc at most | -62.5 dBc | tone | tt |
| noise_typical | 400 uVrms at most | 257 uVrms | noise | tt |
| noise_slow_hot | 400 uVrms at most | 234 uVrms | noise | ss_hot |
| noise_slow_hot_cap_low | 400 uVrms at most | 313 uVrms | noise | ss_hot_cap_low |
| supply_current | 300 uA at most | 43.6 uA at DAC 31 | supply | tt |
| function | within 1 dB | -0.43 (ss_hot) to +0.12 dB | tone | all six |
| function_typical | within 1 dB | -0.23 dB | tone | tt |
| cm_stability | 45 deg at least | 57.9 deg worst (ff_hot) | cmloop | all six |
| startup | 50 mV at most | 7.3 mV worst (ff_hot) | powerup | all six |
| f0_trimmed_extracted | within 1% | -0.27 to +0.27% | trim (signoff/meisa_core.toml) | tt and the four extremes |
| model_agreement | within 1% | -0.046 to -0.005% (model against the transistors at the trimmed codes) | model | all six |

The project's own rows of the output stage, the peak gain and the modes:

| row | limit | result (extracted core) | bench | corners |
|---|---|---|---|---|
| peak_gain_trimmed | within 0.3 dB | -0.19 (ss_cold) to +0.27 dB (ss_hot) | trim | all six |
| peak_gain_samples | within 0.5 dB | -0.49 to +0.23 dB | trim, 40 samples | ss_cold |
| peak_gain_sigma | 0.12 dB at most | 0.160 dB, pending after three attempts | trim, 40 samples | ss_cold |
| rout_ota_hi | 0.8 GOhm at least | 0.94 (ff_hot) to 1.35 GOhm, schematic ota_hi at the codes of the extracted-core trim | model (ota bench) | all six |
| buffer_current | 5 uA at most | 3.9 to 4.1 uA per follower (schematic) | buffer | all six |
| buffer_gain | 0.97 at least | 0.985 to 0.986 (schematic) | buffer | all six |
| buffer_thd | -60 dBc at most | -103 dBc worst (schematic) | buffer | all six |
| supply_current_lean | 50 uA at most | 43.6 uA | supply | tt |
| supply_buf_off | 42 uA at most | 35.1 uA | supply_buf_off | tt |
| supply_pd, supply_pd_fast_hot | 0.1 uA, 2 uA at most | 0.00055 uA (tt), 0.030 uA (ff_hot) | supply_pd | tt, ff_hot |
| wakeup | 50 mV at most | 7.3 mV worst (ff_hot) | wakeup | all six |
| wakeup_f0 | within 0.1% | -0.0015% | wakeup_tone | tt |

The datasheet gives the rows of the tracking mode and of power-down with iref_sel high, which
were all met.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice,
OpenVAF, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every failure is
listed in signoff/pending with its reason.

`make test` draws the core, compiles the model, runs the unit tests and then `signoff run` on
both configurations in signoff/ side by side, the section five runs at a time and the drawn core
two. .ci/run is the CI job. It installs the
Python packages into a virtual environment under build/, runs `make test` and prints the wall
and CPU time of the whole run.

    make test

### Sign-off time

The last clean-clone run (8 cores, empty HOME) took 24.2 minutes and 88 CPU minutes
(5,121 s user, 162 s system). meisa_core ended SIGNOFF PASS. meisa_band ended SIGNOFF OPEN,
because one row failed, peak_gain_sigma, which stands in signoff/pending with the three
attempts of its out_of_reach records. Every planted fault was caught. Two runs before it, of the
same design and rows, took 22.5 and 27.8 minutes (89 and 109 CPU minutes), so the time of a
whole run varies by about a fifth on this machine. The run before the output-stage, peak-gain and mode rows
took 31.5 minutes and 131 CPU minutes. The trim's search now starts at string 5, which saves a
probe on most trims (4.8 probes on average over the 40 samples against 6.0) and pays for the
new rows. records/trim_codes.csv holds the trims of the last run.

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
failures included, are kept in doc/:

| target | record | document |
|---|---|---|
| `make reach` | f0 at every string code and DAC 0, 14 and 31, transistors | Trim range |
| `make calibration` | f0 at every code and the step sizes, model | Calibration |
| `make untrimmed` | f0 and peak gain at string 4, DAC 14 at every corner and over the mismatch samples | Untrimmed spread |
| `make linearity` | gain and THD against amplitude, 1 dB compression, at tt and ss_cold | Linearity |
| `make drift` | f0 and peak gain at fixed codes over temperature and supply, in both modes, at tt | Drift at fixed codes |
| `make drift-samples` | the tracking drift over 40 mismatch samples at tt | Drift at fixed codes |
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
| doc/trim_range.rst, doc/calibration.rst, doc/untrimmed.rst, doc/linearity.rst, doc/drift.rst, doc/cascade.rst, doc/crossings.rst | the records outside CI |
| records/trim_codes.csv | the codes, probes and phases of every trim of the last sign-off run |
| records/peak_gain_sigma/ | the three attempts on the sigma of the peak gain, with their runs |
| doc/peak_gain_budget.py, doc/sensitivity.py | the parts of the peak gain per corner from a sign-off run's model bench, and the spread of the peak gain with one group of devices' mismatch taken out |
