* ota_hi and ota_lo block bench at the nominal codes, string 4 and DAC 14
.param str2=1 str1=0 str0=0 dac4=0 dac3=1 dac2=1 dac1=1 dac0=0
+ gain4=1 gain3=0 gain2=0 gain1=0 gain0=0 iref_sel=0 pd=0 buf_off=0
.include $ROOT/benches/ota_block.sp
.end
