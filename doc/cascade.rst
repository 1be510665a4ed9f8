Cascade trim
============

In a cascade, sections 2 to 8 have no input pins of their own. Each one's inp/inn is the
V1 (v1p/v1n) of the section before, so no tester tone reaches it directly. Its trim runs
with its own buffer and the buffer of the section before it on, and reads the phase of its
outp/outn against the outp/outn of the section before. Those outputs are the V1 that drives
its gin, through a follower identical to its own, so the ratio of the two output pairs is
the section's own response and its phase is zero at its f0.

Bench
-----

The cascade bench (`make cascade`, `python3 -m meisa.bench cascade`) holds two sections.
The second one's inp/inn are the first one's v1p/v1n, it has its own code sources and
reference current, and each output pair carries the 2 pF per pin of the ADC. pd and buf_off
are low, so both sections and both buffers are on. The bench runs three ngspice processes:

1. It trims the first section from its pins as the trim bench does (benches/probe.sp with
   the cascade fixture, benches/cascade.sp), with the second section at string 4, DAC 14.
2. With the first section held at its codes, it trims the second section with the same
   search, each probe reading the phase of next_outp/next_outn against outp/outn at
   52 kHz (benches/probe_next.sp). The f0 and peak gain of the second section come from
   the same ratio, from the sweep of the probe at the kept codes.
3. With both sections at their codes, it compares the first section with the ideal-Gm
   section from 40 to 65 kHz (benches/reference.sp with the cascade fixture).

Results
-------

The run was `make cascade` (`signoff sim signoff/meisa_band.toml cascade --corner tt
--samples 0`) at tt, with meisa_core drawn and extracted (capacitance only) and ota_lo,
idac, bias, buffer and track_ref as schematics, with the design of the sign-off run that
the README records.

===============================  ==============  ===============
figure                           section 1       section 2
===============================  ==============  ===============
codes (string, DAC)              (5, 12)         (5, 12)
probes                           5               5
phase read against               inp/inn         outp/outn of section 1
f0                               51.831 kHz      51.859 kHz
f0 error                         -0.33%          -0.27%
peak gain                        +0.14 dB        +0.17 dB
===============================  ==============  ===============

Section 2 lands within 1% of 52 kHz, with 0.73% to spare. Section 1 lies within 0.59 dB of
the ideal-Gm section from 40 to 65 kHz with both sections at their codes.

Section 1 trims to the codes of the single-section trim bench at tt, (5, 12) at -0.27%, and
the gin of section 2 on its V1 lowers its f0 by about 0.05%. Section 2 drives no following gin
and lands at -0.27%, as the single section does. Its peak gain is taken over section 1's
outputs, so the two followers cancel. Section 1's peak gain includes its follower, -0.13 dB at
52 kHz (buffer bench, schematic, tt).
