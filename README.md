# MEISA-BAND

MEISA-BAND is a trimmed Gm-C band-pass hard macro on SKY130 for the receive path of a
powerline-communication modem. It is one fully differential second-order follow-the-leader
feedback (FLF) section, centred at 52 kHz with Q = 10 and 0 dB peak gain, and it is one of
the eight sections of a 45 to 60 kHz, 16th-order elliptic band-pass. Its centre frequency is
trimmed to within 1% from the pins by a 3-bit string code (coarse) and a 5-bit DAC code
(fine).

Each transconductor is a folded-cascode OTA with an nfet_01v8_lvt input pair whose sources
are joined by a string of triode nfet_01v8 units, so Gm = gm/(1 + gm R1). Minimum-length
switches under the string code bypass binary segments of the string. The DAC current sets
the pair's bias and, through a replica of the string biased from the same DAC, the string's
gate voltage vg. A DAC step therefore raises IB and lowers R1 together, and every Gm scales
by the same factor, so Q and the peak gain are set by device ratios.

```
 iref ──►┐
         ├─ iref_sel ──► bias ──► vbn vbp vbuf vg
 track_ref ┘ (on-chip reference, follows temperature)
 dac4..0 ──► idac ──► ib (g2, gf2, gin, gf1) and the vg replica currents
 str2..0 ──► string switches of every OTA

 inp/inn ──►[gin]──►┬── V1 ── C1 ──┬──►[g2]──► V2 ── C2
                    ▲  ▲           │             │
                    │  └──[gf1]◄───┤             │
                    └─────[gf2]◄───┼─────────────┘
                                   ├──► v1p/v1n (to a following section)
                                   └──►[buffer]──► outp/outn ──► ADC
```

C1 dV1/dt = gin Vin - gf1 V1 - gf2 V2 and C2 dV2/dt = g2 V1, so w0^2 = g2 gf2/(C1 C2),
w0/Q = gf1/C1 and the peak gain is gin/gf1. C1 and C2 are 10 pF of cap_mim_m3_1, g2 = gf2 =
3.27 uA/V and gin = gf1 = 0.327 uA/V.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input at vcm |
| outp, outn | output | buffered band-pass output, one Vgs (about 0.55 V) below V1, for an ADC of 2 pF per pin |
| v1p, v1n | output | unbuffered band-pass node V1 at vcm, for the gin of a following section |
| vcm | input | 0.9 V common mode from the modem |
| iref | input | 1 uA reference current into the macro, used while iref_sel is low |
| iref_sel | input | CMOS level; low takes the bias from iref, high from the on-chip tracking reference and dumps the iref current to vss |
| str2..str0 | input | string code, CMOS levels; a higher code raises f0 |
| dac4..dac0 | input | DAC code, CMOS levels; a higher code raises f0 |

## Cells

| cell | function |
|---|---|
| ota_hi | degenerated folded-cascode OTA, Gm 3.27 uA/V after trim (g2, gf2) |
| ota_lo | ota_hi at a tenth of the current, each string element ten ota_hi units in series (gin, gf1) |
| idac | 5-bit binary current DAC, I = (72 + code) x 10 nA per OTA output, cascoded mirror tree |
| track_ref | constant-gm reference whose current follows the law that holds f0 over temperature, with its start-up and the iref_sel switches |
| bias | cascode gates from iref, string gate vg from the DAC-fed replicas, buffer sink gate |
| buffer | two nfet_01v8_lvt source followers with body tied to source, 25 uA each |
| meisa_core | g2, gf2, C1 and C2, drawn by layout/meisa_core.tcl and simulated as extracted |
| meisa_band | the section |

The section has no logic. Each code bit drives its own switches, so there is no logic bench,
no RTL and no digital flow.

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

## Production trim

The trim reads only the pins. A tester applies a 52 kHz tone of 20 mV peak differential and
reads the phase of outp/outn against inp/inn; a positive phase means f0 is above 52 kHz. With
the DAC at code 14 the string code is found. The search starts at string 5, where most parts
trim, and its neighbour on the side of 52 kHz, and checks that the phase rises from the lower
of the two to the upper. When the DAC can reach 52 kHz from the lower of the two neighbouring
string codes, that code is kept because it has the higher degeneration. The DAC code is then
found and the closer of its two neighbours is kept. A part that cannot reach 52 kHz stops
with an error.

Both searches narrow a bracket of codes. The next code is where tan(phase), which is near
linear in f0 and so in the code, crosses zero: between the two probed ends, or from one probed
end and a slope, 0.14 per DAC code and for the string code the step between the first two
strings probed, or 1.7 where that step is smaller because the phase is clipped at 80 degrees. A
guess that neither halves the bracket nor halves the smallest |tan(phase)| at its ends is a
miss, and two misses in a row are followed by a halving. In simulation each probe is one
operating point and one AC sweep of 22 points from 47.6 to 56 kHz, which gives the phase at
52 kHz and, at the kept codes, the centre frequency and peak gain. A trim took 5 to 8 probes
at every corner and mismatch sample of the last sign-off run (Design failures, Trim cost).

Every probe of a trim runs in one ngspice process. The probe bench is loaded once, and each
probe sets the code sources to 0 or to the deck's vdd and runs the bench's analysis again,
from rest. The simulated section answers the same `apply string S dac D` lines as a tester,
and the trim reads its `gain_db phase_deg` answers with the same code. The trim bench prints
ngspice_runs, the number of ngspice processes it started, which is 1.

Each run of the trim bench writes trim_record.csv in its run folder: a header and one line
with the corner, the sample (signoff's seed, empty at a plain corner), the kept codes, the
number of probes, the trimmed f0, its error, the peak gain, pass or fail (f0 within 3% and
peak gain within 1 dB), the error message of a trim that stopped, and the phase of each probe
in probe order as string:dac:phase_deg. A trim that stops still writes its line and exits
non-zero. After `signoff run signoff/meisa_band.toml`, `make trim-records` gathers the records
under build/signoff/meisa_band/spec/trim/ (one folder per corner, such as ss_cold, and per
mismatch sample, such as ss_cold_sample_7) into records/trim_codes.csv, failures included. A
missing, garbled or unexpected record stops it with an error and leaves the CSV as it was.

On a tester, `python3 -m meisa.trim --tester` runs the same search. For each probe it prints
a line such as `apply string 4 dac 14`, and the tester (or the modem) applies the codes and
answers with one line `gain_db phase_deg`, the gain and phase of outp/outn against inp/inn at
52 kHz. It ends by printing string_code, dac_code, probes, phase_deg and gain_db as
`name = value`. End of input, a line that is not two numbers, a value that is not finite or a
part that cannot be trimmed stops it with a message on stderr and a non-zero exit.

In the field the codes must follow the temperature. With the tt codes held, f0 is 19.0% high
at -40 C and 12.3% low at 85 C, while the supply alone moves it by less than 1% (Drift at fixed
codes). With iref_sel low the modem therefore runs the same trim whenever the die temperature
has moved by about 2 K (with iref_sel high, see Tracking mode). Its DAC plays the 52 kHz tone of 20 mV peak differential into inp/inn, its ADC samples
outp/outn and the tone, and the phase of the fundamental of outp/outn against the tone answers
each probe in place of the tester's line. A probe needs the ring-down of the section, about
10 times 2Q/w0 or 0.6 ms, and a few periods of the tone, so a trim of 5 to 8 probes takes under
10 ms. The codes that `--tester` prints and the answers it reads are the reference for that
firmware.

## Tracking mode

With iref_sel high, track_ref takes the place of the iref pin. It is a constant-gm loop of
long nfet_01v8 stacks over about 1 MOhm of res_high_po, in moderate inversion, so that its
current follows the law that holds f0 at fixed codes (0.764, 0.902, 1, 1.125 and 1.224 of its
27 C value at -40, 0, 27, 60 and 85 C). It gives 1.00 uA at tt, 27 C. The same current feeds
the DAC reference as iref does, so the DAC still scales IB and R1 together. One trim at 27 C
and 1.8 V then holds f0 within 1.19% from -40 to 85 C and from 1.62 to 1.98 V at the tt, ss
and ff processes (drift_tracking), and within 2.63% over 40 mismatch samples at tt. The modem
then re-trims after a change of about 15 K instead of 2 K (Drift at fixed codes). The reference
adds 2.9 uA at DAC 31 (tt) and draws 0.04 nA (tt) to 1.4 nA (ff, 85 C) while iref_sel is
low. Tracking reference study gives
the arithmetic that set its level, and the datasheet gives the figures of both modes.

A kick device starts the loop from its zero-current state and is off once the loop runs. It
fires at power-up and when iref_sel rises, so a loop stopped with the supply up restarts when
iref_sel is pulsed low.

## Results

The figures below are from a clean-clone run of .ci/run, which runs `signoff run
signoff/meisa_band.toml` with meisa_core drawn and extracted (capacitance only) and ota_lo,
idac, bias and buffer as schematics (transistors with junction areas and estimated wire
loads). signoff's own table calls these rows "met on the schematic" because four blocks are
not drawn; the decks at tt of every bench were read and hold the extracted core. In the
model bench the probes hold it too, the ota bench holds the ota_hi schematic, and the model
section holds the wiring read from the extracted core. The corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 85 C, res and
cap high), ff_cold (1.98 V, -40 C, res and cap low), ff_hot (1.98 V, 85 C, res and cap low) and
the crossing ss_hot_cap_low (ss, 1.62 V, 85 C, res high, cap low). Every trimmed figure is
taken after the bench's own trim from the pins.

| row | limit | result (extracted core) | bench | corners |
|---|---|---|---|---|
| f0_trimmed | within 1% | -0.29 to +0.12% | trim | all six |
| reference_match | 1 dB at most | 0.46 dB | reference | tt |
| mismatch_yield | 38 of 40 | 40 of 40 (f0 -0.37 to +0.40%, peak gain -0.88 to +0.60 dB) | trim, 40 samples | ss_cold |
| thd | -35 dBc at most | -59.9 dBc worst (ss_hot) | tone | all six |
| thd_typical_stretch | -45 dBc at most | -64.4 dBc | tone | tt |
| noise_typical | 400 uVrms at most | 247 uVrms | noise | tt |
| noise_slow_hot | 400 uVrms at most | 224 uVrms | noise | ss_hot |
| noise_slow_hot_cap_low | 400 uVrms at most | 297 uVrms | noise | ss_hot_cap_low |
| supply_current | 300 uA at most | 91.5 uA at DAC 31 | supply | tt |
| function | within 1 dB | -0.53 (ss_hot) to -0.28 dB | tone | all six |
| function_typical | within 1 dB | -0.36 dB | tone | tt |
| cm_stability | 45 deg at least | 58.7 deg worst (ff_cold) | cmloop | all six |
| startup | 50 mV at most | 5.7 mV worst (ff_hot) | powerup | all six |
| f0_trimmed_extracted | within 1% | -0.29 to +0.12% | trim (signoff/meisa_core.toml) | tt and the four extremes |
| model_agreement | within 1% | -0.045 to -0.00002% (model against the transistors at the trimmed codes) | model | all six |

The rows of the tracking mode are the project's own, in signoff/meisa_band.toml, and run
with iref_sel high, the track_ref schematic and the extracted core:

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

The function row at ss_cold holds with 0.06 dB to spare. After the trim at ss_cold the
reference gives IB/Gm of 0.17 V, against 0.35 V with iref, and the 100 mV tone sits near the
section's compression (Tracking reference study).

The trimmed codes and probes in that run (trim bench, extracted core, no mismatch):

| corner | codes (string, DAC) | probes | trimmed f0 error | peak gain |
|---|---|---|---|---|
| tt | (5, 12) | 6 | -0.29% | -0.05 dB |
| ss_cold | (4, 29) | 6 | -0.11% | -0.37 dB |
| ss_hot | (7, 6) | 8 | -0.22% | +0.09 dB |
| ff_cold | (1, 29) | 7 | +0.12% | -0.40 dB |
| ff_hot | (4, 30) | 6 | +0.08% | -0.26 dB |
| ss_hot_cap_low | (5, 22) | 7 | -0.03% | -0.24 dB |

The 40 mismatch samples at ss_cold took 5 to 7 probes (6.0 on average), on strings 4 and 5
with DAC codes 11 to 30. Their peak gain has a mean of -0.31 dB and a sigma of 0.28 dB. These
are other draws than in the run before, which gave a sigma of 0.20 dB and a worst of
-0.81 dB, because the reference's devices now come first in the netlist and every device
after them draws another mismatch. Another draw of 20 samples with the same netlist
(`signoff sim signoff/meisa_band.toml trim --corner ss_cold --samples 20 --seed 2`) gave
-0.55 to -0.03 dB with a sigma of 0.14 dB, so the wider spread belongs to the draw. The worst
sample, -0.88 dB, leaves 0.12 dB to the limit (signoff/pending, peak_gain_margin). The
extraction adds about 5% across C1 and C2, so the trim moves to higher codes than on the
schematic. ss_hot needs the top string code, where DAC 6 leaves 25 codes of reach above.

The untrimmed f0 at string 4 and DAC 14 runs from 0.69 (ss_hot) to 1.27 (ff_cold) of 52 kHz.
The DAC step is 0.64 to 0.77% of f0 and the string steps are 8.7 to 20.1% (reach bench,
schematic, doc/trim_range.rst).

| block figure (ota bench, schematic, string 4, DAC 14) | tt | over the five corners |
|---|---|---|
| ota_hi Gm | 3.11 uA/V | 2.59 (ss_hot) to 3.87 uA/V (ff_cold) |
| ota_hi degeneration T = IB R1/(2 Ut) | 4.6 | 4.2 to 5.2 |
| ota_hi excess phase at 52 kHz | -0.04 deg | -0.03 to -0.05 deg |
| ota_lo excess phase at 52 kHz | 0.61 deg | 0.40 to 0.86 deg (ss_hot), over the 0.5 deg budget |
| ota_hi to ota_lo Gm ratio | 10.08 | 9.89 to 10.28 |
| string overdrive vg - vs - Vt | 0.23 V | 0.17 to 0.30 V |
| ota_hi folding sources, Vsd above Vdsat | 0.16 V | 0.11 to 0.20 V |

| differential output resistance (ota bench, schematic, string 4, DAC 14) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ota_hi | 0.41 GOhm | 0.41 GOhm | 0.35 GOhm | 0.33 GOhm | 0.31 GOhm |
| ota_lo | 4.39 GOhm | 2.74 GOhm | 2.80 GOhm | 3.84 GOhm | 5.52 GOhm |

ota_hi is below 0.5 GOhm at every corner; the datasheet (Output resistance and peak gain)
states what that costs in Q and peak gain.

| buffer figure (buffer bench, schematic, 2 pF load) | tt | over the five corners |
|---|---|---|
| gain at 52 kHz | -0.16 dB | -0.17 to -0.15 dB |
| level shift, V1 to output | 0.58 V | 0.52 (ff_hot) to 0.64 V (ss_cold) |
| current per follower | 26.9 uA | 26.5 to 27.2 uA |

## Layout

meisa_core is drawn by one Magic script, layout/meisa_core.tcl, from the kit's device
generators; `make layout` writes build/gds/meisa_core.gds and `make layout-png` the picture.
The two OTAs sit side by side, each in its own p+ guard ring, with the NMOS mirror array at the
bottom, the input quad (A B B A with end dummies) and the interleaved string above it, and the
PMOS array in the n-well at the top. C1 and C2 are rows of eight 24.84 um MIM units below the
OTAs, each net holding four top and four bottom plates.

![meisa_core layout](doc/meisa_core_layout.png)

| figure (signoff extract, capacitance only) | value |
|---|---|
| area | 37,100 um2 (218.7 x 170 um) |
| wiring capacitance | 3.20 pF in all |
| v1p, v1n to vss | 79.9, 79.0 fF |
| v2p, v2n to vss | 82.6, 82.0 fF |
| extra capacitance across C1, C2 | 504, 509 fF (about 5% of each, trimmed out) |

signoff/meisa_core.toml signs the core off as a drawn block. In the clean-clone run of .ci/run
it ended SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match of
182 devices and 15 ports, and the row f0_trimmed_extracted met at tt and the four extremes
(-0.29 to +0.12%, the section with the extracted core and its other blocks as schematics).

Two planted faults go with the core, and both were caught in that run:

- cmfb_sign (tests/faults/cmfb_sign.patch): the CM folding tops of ota_hi take their gate from
  the sense side of the CMFB, in the schematic and the layout alike, so LVS still matches.
  The startup row failed at all six corners, with V1 or V2 858 to 1042 mV off vcm (powerup
  bench, extracted core).
- mim_unit_missing (tests/faults/mim_unit_missing.patch): one MIM unit of C1 is left out of
  the layout script. LVS failed on it (xc1b1 of area 2468 um2 in the schematic against
  1851 um2 drawn).

A third fault goes with the model, and it was caught in the same run:

- dac_bits_crossed (tests/faults/dac_bits_crossed.patch): dac4 and dac3 are crossed where
  meisa_band connects the DAC, outside the blocks that the ota bench simulates. The trim
  completes at every corner, but the model is given the ota bench's figures at the codes the
  trim reports, so model_agreement failed at tt (-5.6%, DAC 8 reported) and at ss_hot_cap_low
  (-5.0%, DAC 14 reported).

A fourth fault goes with the tracking reference:

- reference_startup_missing (tests/faults/reference_startup_missing.patch): the kick device
  of track_ref is left out, so nothing lifts its loop out of the zero-current state. On a
  patched copy the startup_tracking row failed at ss_hot with V2 697 mV off vcm and the
  reference at 20 pA (track_powerup bench, extracted core).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, and ngspice with
the sky130A PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, is
signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending, with its
reason. signoff/pending holds two architecture budgets that no row depends on, the excess
phase of ota_lo (ota_lo_phase) and the DAC LSB at the lowest codes (dac_lsb), and two parts
not built yet, the peak-gain margin (peak_gain_margin) and the trim of a section through the
section before it (cascade_trim).

The main job trims the section at typical and prints its codes, the trimmed f0, the peak
gain and the number of probes. signoff shows a bench's output only when the bench ends, so
the job also follows the bench's log and shows each probe's codes, phase and gain as it runs:

    make trim

The tests draw the core and compile the model, run the unit tests, then `signoff run` on
every configuration in signoff/, five runs at a time. .ci/run prints the wall and CPU time of
the whole run. The last clean-clone run (8 cores, bare PATH, empty HOME) took 31.5 minutes
and 131 CPU minutes (7,667 s user, 165 s system), and ended SIGNOFF PASS for meisa_band and
for meisa_core with every fault caught. That is over CI's aim of 30 minutes. The run before
it, of the same benches and rows, took 27.4 minutes and 108 CPU minutes (6,302 s user, 158 s
system), so the CPU time of a whole run varies by about a fifth on this machine. It holds the rows of the tracking mode, which the run
before them (16.4 minutes, 70 CPU minutes) did not. records/trim_codes.csv holds the trims of
that run (`make trim-records`).

    make test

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
| `make cascade` | trim and reference match with the next section's gin on v1p/v1n | Design review, S2 |
| `make crossings` | the shortest benches at two more crossings of the ranges | Crossings |
| `make supply-blocks` | idle supply current by block | datasheet |
| `make plots` | the trimmed response at every corner and the noise density | datasheet |
| `make trim-records` | records/trim_codes.csv from the last sign-off run | Production trim |

## Documents

- doc/tracking_study.rst: the reference level against T, IB/Gm and reach per corner, worked out
  before the circuit
- doc/datasheet.md: pins, conditions, characteristics after trim, trim steps, drift,
  linearity, OTA figures, model agreement, layout and supply current
- doc/design_review.rst: the review of the architecture and what covers each finding
- doc/failures.rst: design failures met so far, with cause and fix
- doc/trim_range.rst, doc/calibration.rst, doc/untrimmed.rst, doc/linearity.rst,
  doc/drift.rst, doc/crossings.rst: the records outside CI
- records/trim_codes.csv: the codes, probes and phases of every trim of the last sign-off run
