* MEISA-BAND model section: magnitude sweep for the centre frequency and peak gain
.include $ROOT/benches/model_section.sp

.control
pre_osdi $ROOT/build/ota.osdi
set num_threads=1
* 2000 points a decade put the parabola through the peak within 0.001% of f0 for Q = 10,
* and the span holds f0 from 0.4 to 2.7 of 52 kHz
ac dec 2000 20k 140k
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
wrdata model.txt gain
.endc
.end
