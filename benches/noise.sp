* MEISA-BAND output noise from 10 to 200 kHz
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 dc 0.9 ac 1
vinn inn_drv 0 dc 0.9

.control
set num_threads=1
* operating point as in the trim probe (benches/probe.sp): a transient from rest, 40 us
* long with the iref pin and 60 us with the tracking reference
if @viref_sel[dc] > 0
  optran 0 0 0 200n 60u 0
else
  optran 0 0 0 200n 40u 0
end
noise v(outp,outn) vinp dec 100 10k 200k
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let uvrms = onoise_total*1e6
echo "output_uvrms = $&uvrms"
.endc
.end
