.subckt meisa_band vdd vss inp inn outp outn v1p v1n vcm iref str2 str1 str0 dac4 dac3 dac2 dac1
+ dac0 gain4 gain3 gain2 gain1 gain0 iref_sel pd buf_off

* MODES
* pd high turns every current off: it gates the reference, the bias and the DAC, which feed
* every other block. buf_off high turns the output followers off. No switch touches V1 or V2.
*
* REFERENCE SELECT
* iref_sel low passes the iref pin to the bias, high the tracking reference
xref vdd vss iref_sel iref iref_bias pd track_ref

* BIAS AND TRIM DAC
xbias vdd vss iref_bias vcm i_vg i_vs vbn vbp vbuf iref_dac vg pd buf_off bias
xdac vdd vss dac4 dac3 dac2 dac1 dac0 iref_dac vbn vbp ib_g2 ib_gf2 ib_gin ib_gf1 i_vg i_vs pd idac

* FILTER
* The gain code trims gin alone. gf1 holds its gain segment at code 16, so that at that code
* the two strings are the same.
xgin vdd vss inp inn v1p v1n vcm vg vbn vbp ib_gin str2 str1 str0 gain4 gain3 gain2 gain1 gain0
+ ota_lo
xgf1 vdd vss v1p v1n v1n v1p vcm vg vbn vbp ib_gf1 str2 str1 str0 vdd vss vss vss vss ota_lo
xcore vdd vss v1p v1n v2p v2n vcm vg vbn vbp ib_g2 ib_gf2 str2 str1 str0 meisa_core

* OUTPUT BUFFER
xbuf vdd vss v1p v1n outp outn vbuf buffer

* WIRE LOADS
* estimated routes outside the drawn core: about 300 um at 0.1 fF/um on V1, 200 um on bias
* and code nets. V2 lies wholly inside the core, whose extraction carries its wiring.
cwv1p v1p vss 30f
cwv1n v1n vss 30f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwvg vg vss 20f
cwvbn vbn vss 20f
cwvbp vbp vss 20f
cwvbuf vbuf vss 20f
cwgin ib_gin vss 20f
cwgf1 ib_gf1 vss 20f
cwg2 ib_g2 vss 20f
cwgf2 ib_gf2 vss 20f
cwstr2 str2 vss 20f
cwstr1 str1 vss 20f
cwstr0 str0 vss 20f
cwgain4 gain4 vss 20f
cwgain3 gain3 vss 20f
cwgain2 gain2 vss 20f
cwgain1 gain1 vss 20f
cwgain0 gain0 vss 20f
cwiref iref_bias vss 20f
cwpd pd vss 20f
cwbuf_off buf_off vss 20f

.ends meisa_band
