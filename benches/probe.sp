* MEISA-BAND trim probe: gain and phase at 52 kHz from the pins
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5

.control
set num_threads=1
* Newton, gmin and source stepping fail on the section's nested high-gain loops, so the
* operating point comes from a 200 us transient from rest (Design failures, Section
* operating point).
optran 0 0 0 1u 200u 0
ac lin 1 52k 52k
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain = db(h)
let phase = 180/pi*ph(h)
echo "gain_db = $&gain"
echo "phase_deg = $&phase"
.endc
.end
