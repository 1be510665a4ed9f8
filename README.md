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
 iref ──► bias ──► vbn vbp vbuf vg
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
| outp, outn | output | buffered band-pass output, about 0.3 V below V1, for an ADC of 2 pF per pin |
| v1p, v1n | output | unbuffered band-pass node V1 at vcm, for the gin of a following section |
| vcm | input | 0.9 V common mode from the modem |
| iref | input | 1 uA reference current into the macro |
| str2..str0 | input | string code, CMOS levels; a higher code raises f0 |
| dac4..dac0 | input | DAC code, CMOS levels; a higher code raises f0 |

## Cells

| cell | function |
|---|---|
| ota_hi | degenerated folded-cascode OTA, Gm 3.27 uA/V after trim (g2, gf2) |
| ota_lo | ota_hi at a tenth of the current, each string element ten ota_hi units in series (gin, gf1) |
| idac | 5-bit binary current DAC, I = (72 + code) x 10 nA per OTA output, cascoded mirror tree |
| bias | cascode gates from iref, string gate vg from the DAC-fed replicas, buffer sink gate |
| buffer | two nfet_01v8_lvt source followers with body tied to source, 25 uA each |
| meisa_core | g2, gf2, C1 and C2, the block to be drawn |
| meisa_band | the section |

## Production trim

The trim reads only the pins. A tester applies a 52 kHz tone of 20 mV peak differential and
reads the phase of outp/outn against inp/inn; a positive phase means f0 is above 52 kHz. With
the DAC at code 14 the string code is found by bisection, after a check that the phase rises
from string 3 to 4. When the DAC can reach 52 kHz from the lower of the two neighbouring
string codes, that code is kept because it has the higher degeneration. The DAC code is then
found by bisection and the closer of its two neighbours is kept. A part that cannot reach
52 kHz stops with an error. A trim takes 9 to 10 probes in simulation, where each probe is an
AC analysis at 52 kHz.

## Results

The table is filled from the run noted in each row. All figures are from the schematic
(transistors with junction areas and estimated wire loads); no core has been drawn yet.

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, and ngspice with
the sky130A PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, is
signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending, with its
reason. Open items, including the parts not built yet, are in signoff/pending.

The main job trims the section at typical and prints its codes, the trimmed f0, the peak
gain and the number of probes:

    make trim

The tests are the unit tests of the trim and the measurements, then `signoff run` on every
configuration in signoff/:

    make test

`make sim BENCH=tone CORNER=ss_hot` runs one bench at one corner, and `make blocks` runs the
block benches at every corner.

## Documents

- doc/design_review.rst: the review of the architecture and what covers each finding
- doc/failures.rst: design failures met so far, with cause and fix
