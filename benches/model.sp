* MEISA-BAND model section: magnitude sweep for the centre frequency and peak gain
.include $ROOT/model/meisa_band.spice

.model ota_hi_va ota_model gm={gm_hi} rout={rout_hi} cout={cout_hi} cin={cin_hi}
+ tlead={tlead_hi} tlag={tlag_hi} kcm={kcm_hi} gcm={gcm_hi} voff={voff_hi}
.model ota_lo_va ota_model gm={gm_lo} rout={rout_lo} cout={cout_lo} cin={cin_lo}
+ tlead={tlead_lo} tlag={tlag_lo} kcm={kcm_lo} gcm={gcm_lo} voff={voff_lo}

* MODEM REFERENCES AND SOURCE
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5
rinp inp_drv inp 1k
rinn inn_drv inn 1k

xsection 0 inp inn outp outn v1p v1n vcm meisa_band_model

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
