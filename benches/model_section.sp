* MEISA-BAND model section with its models, references and source
.include $ROOT/model/meisa_band.spice

.model ota_hi_va ota_model gm={gm_hi} rout={rout_hi} cout={cout_hi} cin={cin_hi}
+ tlead={tlead_hi} tlag={tlag_hi} kcm={kcm_hi} gcm={gcm_hi} voff={voff_hi}
.model ota_lo_va ota_model gm={gm_lo} rout={rout_lo} cout={cout_lo} cin={cin_lo}
+ tlead={tlead_lo} tlag={tlag_lo} kcm={kcm_lo} gcm={gcm_lo} voff={voff_lo}
.model ota_gf1_va ota_model gm={gm_gf1} rout={rout_lo} cout={cout_lo} cin={cin_lo}
+ tlead={tlead_lo} tlag={tlag_lo} kcm={kcm_lo} gcm={gcm_lo} voff={voff_lo}

* MODEM REFERENCES AND SOURCE
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
vinp inp_drv 0 dc 0.9 ac 0.5
vinn inn_drv 0 dc 0.9 ac -0.5
rinp inp_drv inp 1k
rinn inn_drv inn 1k

xsection 0 inp inn outp outn v1p v1n vcm meisa_band_model
