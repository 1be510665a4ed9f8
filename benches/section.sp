* MEISA-BAND section fixture: one macro with its modem-side loads and sources
.include $ROOT/cells/meisa_band.spice

* MODEM REFERENCES
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k

* CODE PINS
* CMOS levels from the tester through 1 kOhm; str_* and dac_* are 0 or 1
vstr2 str2_drv 0 {vdd*str2}
vstr1 str1_drv 0 {vdd*str1}
vstr0 str0_drv 0 {vdd*str0}
vdac4 dac4_drv 0 {vdd*dac4}
vdac3 dac3_drv 0 {vdd*dac3}
vdac2 dac2_drv 0 {vdd*dac2}
vdac1 dac1_drv 0 {vdd*dac1}
vdac0 dac0_drv 0 {vdd*dac0}
rstr2 str2_drv str2 1k
rstr1 str1_drv str1 1k
rstr0 str0_drv str0 1k
rdac4 dac4_drv dac4 1k
rdac3 dac3_drv dac3 1k
rdac2 dac2_drv dac2 1k
rdac1 dac1_drv dac1 1k
rdac0 dac0_drv dac0 1k

* GAIN CODE PINS
* gain_* are 0 or 1, CMOS levels through 1 kOhm
vgain4 gain4_drv 0 {vdd*gain4}
vgain3 gain3_drv 0 {vdd*gain3}
vgain2 gain2_drv 0 {vdd*gain2}
vgain1 gain1_drv 0 {vdd*gain1}
vgain0 gain0_drv 0 {vdd*gain0}
rgain4 gain4_drv gain4 1k
rgain3 gain3_drv gain3 1k
rgain2 gain2_drv gain2 1k
rgain1 gain1_drv gain1 1k
rgain0 gain0_drv gain0 1k

* REFERENCE SELECT PIN
* iref_sel is 0 for the iref pin, 1 for the tracking reference
viref_sel iref_sel_drv 0 {vdd*iref_sel}
riref_sel iref_sel_drv iref_sel 1k

* MODE PINS
* pd (power-down) and buf_off (followers off) are 0 or 1, CMOS levels through 1 kOhm
vpd pd_drv 0 {vdd*pd}
rpd pd_drv pd 1k
vbuf_off buf_off_drv 0 {vdd*buf_off}
rbuf_off buf_off_drv buf_off 1k

* SIGNAL SOURCE IMPEDANCE
rinp inp_drv inp 1k
rinn inn_drv inn 1k

* SECTION
xsection vdd 0 inp inn outp outn v1p v1n vcm iref str2 str1 str0 dac4 dac3 dac2 dac1 dac0 gain4
+ gain3 gain2 gain1 gain0 iref_sel pd buf_off meisa_band

* ADC INPUT LOAD
cadcp outp 0 2p
cadcn outn 0 2p
