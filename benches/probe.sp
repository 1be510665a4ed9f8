* MEISA-BAND trim probe: gain and phase at 52 kHz from the pins, and the magnitude sweep for
* centre frequency and peak gain from the same operating point
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5

.control
set num_threads=1
* Newton, gmin and source stepping fail on the section's nested high-gain loops, so the
* operating point comes from a transient from rest (Design failures, Section operating
* point). With the iref pin the bias starts by 15 us at ss, -40 C and 40 us in steps of at
* most 200 ns is enough; with the tracking reference, at ss, -40 C and low DAC codes, ota_lo's
* bias and CM loop settle only after about 42 us, so the transient runs 60 us there (Design
* failures, Probe operating point in the tracking mode). KLU solves the same matrix in about
* 6% less time (Design failures, Trim cost in CI).
option klu
if @viref_sel[dc] > 0
  optran 0 0 0 200n 60u 0
else
  optran 0 0 0 200n 40u 0
end
* Each analysis finds its operating point again, so one sweep gives both figures: 22 points
* 400 Hz apart from 47.6 to 56 kHz, the 12th at 52 kHz. Its peak reads a Q = 10 section's f0
* within 0.002% and its gain within 0.001 dB. A trimmed f0 beyond 52 kHz -8%/+7% leaves the
* peak unbracketed, which is an error.
ac lin 22 47.6k 56k
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let tone = real(frequency[11])
let gain = db(h[11])
let phase = 180/pi*ph(h[11])
echo "tone_hz = $&tone"
echo "gain_db = $&gain"
echo "phase_deg = $&phase"
let mag = mag(h)
wrdata sweep.txt mag
.endc
.end
