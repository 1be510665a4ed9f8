* MEISA-BAND cascade probe: gain and phase at 52 kHz of the next section, its outputs against
* those of the section before it, and its magnitude sweep from the same operating point
.include $ROOT/benches/cascade.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5

.control
set num_threads=1
* operating point and sweep as in the trim probe (benches/probe.sp)
option klu
if @viref_sel[dc] > 0
  optran 0 0 0 200n 60u 0
else
  optran 0 0 0 200n 40u 0
end
* outp/outn is the V1 that drives the next gin, through a follower identical to the one
* behind next_outp/next_outn, so the ratio is the next section's own response
ac lin 22 47.6k 56k
let h = (v(next_outp)-v(next_outn))/(v(outp)-v(outn))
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
