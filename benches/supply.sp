* MEISA-BAND idle supply current at the highest DAC code
.param str2=1 str1=0 str0=0 dac4=1 dac3=1 dac2=1 dac1=1 dac0=1
+ gain4=1 gain3=0 gain2=0 gain1=0 gain0=0 iref_sel=0 pd=0 buf_off=0
.include $ROOT/benches/section.sp

vdd vdd 0 pwl(0 0 10u {vdd})
vref ref_supply 0 pwl(0 0 10u {vdd})
iiref ref_supply iref pwl(0 0 10u 1u)
vinp inp_drv 0 0.9
vinn inn_drv 0 0.9

.control
set num_threads=1
tran 0.2u 300u 0 1u uic
let idd = -i(vdd)
meas tran idd_avg avg idd from=250u to=300u
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
