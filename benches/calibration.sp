* MEISA-BAND model section at every code: one AC sweep per parameter set
.include $ROOT/benches/model_section.sp

.control
pre_osdi $ROOT/build/ota.osdi
set num_threads=1
* CODES
.endc
.end
