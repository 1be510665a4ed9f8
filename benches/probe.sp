* MEISA-BAND trim probe: gain and phase at 52 kHz from the pins
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5

.control
set num_threads=1
* Newton starts from the nodesets of the last operating point. Where it fails, ngspice
* notes a transient op, and the trim settles the section from rest (benches/settle.sp).
optran 1 0 0 1u 1u 0
op
print all > state.txt
ac lin 1 52k 52k
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain = db(h)
let phase = 180/pi*ph(h)
echo "gain_db = $&gain"
echo "phase_deg = $&phase"
.endc
.end
