* MEISA-BAND magnitude sweep for centre frequency and peak gain
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5

.control
set num_threads=1
* operating point as in the trim probe (benches/probe.sp): a transient from rest, 40 us
* long with the iref pin and 60 us with the tracking reference
option klu
if @viref_sel[dc] > 0
  optran 0 0 0 200n 60u 0
else
  optran 0 0 0 200n 40u 0
end
ac dec 400 15k 150k
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
wrdata sweep.txt gain
.endc
.end
