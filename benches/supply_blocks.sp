* MEISA-BAND idle supply current by block at the highest DAC code
* The blocks are placed as in meisa_band, each on its own supply branch.
.param str2=1 str1=0 str0=0 dac4=1 dac3=1 dac2=1 dac1=1 dac0=1
+ gain4=1 gain3=0 gain2=0 gain1=0 gain0=0

* SUPPLY, REFERENCES AND CODES
vdd vdd 0 pwl(0 0 10u {vdd})
vref ref_supply 0 pwl(0 0 10u {vdd})
iiref ref_supply iref pwl(0 0 10u 1u)
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
vstr2 str2 0 {vdd*str2}
vstr1 str1 0 {vdd*str1}
vstr0 str0 0 {vdd*str0}
vdac4 dac4 0 {vdd*dac4}
vdac3 dac3 0 {vdd*dac3}
vdac2 dac2 0 {vdd*dac2}
vdac1 dac1 0 {vdd*dac1}
vdac0 dac0 0 {vdd*dac0}
vgain4 gain4 0 {vdd*gain4}
vgain3 gain3 0 {vdd*gain3}
vgain2 gain2 0 {vdd*gain2}
vgain1 gain1 0 {vdd*gain1}
vgain0 gain0 0 {vdd*gain0}
vinp inp_drv 0 0.9
vinn inn_drv 0 0.9
rinp inp_drv inp 1k
rinn inn_drv inn 1k

* BLOCK SUPPLY BRANCHES
vbias vdd vdd_bias 0
vdac vdd vdd_dac 0
vlo vdd vdd_lo 0
vcore vdd vdd_core 0
vbuf vdd vdd_buf 0

* SECTION
xbias vdd_bias 0 iref vcm i_vg i_vs vbn vbp vbuf iref_dac vg 0 0 bias
xdac vdd_dac 0 dac4 dac3 dac2 dac1 dac0 iref_dac vbn vbp ib_g2 ib_gf2 ib_gin ib_gf1 i_vg i_vs
+ 0 idac
xgin vdd_lo 0 inp inn v1p v1n vcm vg vbn vbp ib_gin str2 str1 str0 gain4 gain3 gain2 gain1 gain0
+ ota_lo
xgf1 vdd_lo 0 v1p v1n v1n v1p vcm vg vbn vbp ib_gf1 str2 str1 str0 vdd_lo 0 0 0 0 ota_lo
xcore vdd_core 0 v1p v1n v2p v2n vcm vg vbn vbp ib_g2 ib_gf2 str2 str1 str0 meisa_core
xbuffer vdd_buf 0 v1p v1n outp outn vbuf buffer
cadcp outp 0 2p
cadcn outn 0 2p

.control
set num_threads=1
tran 0.2u 300u 0 1u uic
meas tran bias_avg avg i(vbias) from=250u to=300u
meas tran dac_avg avg i(vdac) from=250u to=300u
meas tran lo_avg avg i(vlo) from=250u to=300u
meas tran core_avg avg i(vcore) from=250u to=300u
meas tran buffer_avg avg i(vbuf) from=250u to=300u
let bias_ua = bias_avg*1e6
let dac_ua = dac_avg*1e6
let lo_ua = lo_avg*1e6
let core_ua = core_avg*1e6
let buffer_ua = buffer_avg*1e6
let idd_ua = (bias_avg + dac_avg + lo_avg + core_avg + buffer_avg)*1e6
echo "bias_ua = $&bias_ua"
echo "idac_ua = $&dac_ua"
echo "gin_gf1_ua = $&lo_ua"
echo "core_ua = $&core_ua"
echo "buffer_ua = $&buffer_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
