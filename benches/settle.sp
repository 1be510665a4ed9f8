* MEISA-BAND operating point from rest, kept as nodesets for the AC benches
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 0.9
vinn inn_drv 0 0.9

.control
set num_threads=1
* Newton, gmin and source stepping fail on the section's nested high-gain loops, so the
* operating point comes from a 200 us transient from rest (Design failures, Section
* operating point).
optran 0 0 0 1u 200u 0
op
print all > state.txt
.endc
.end
