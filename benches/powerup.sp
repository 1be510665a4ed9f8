* MEISA-BAND output common mode 200 us after a 10 us supply ramp
.param str2=1 str1=0 str0=0 dac4=1 dac3=0 dac2=0 dac1=0 dac0=0
+ gain4=1 gain3=0 gain2=0 gain1=0 gain0=0 iref_sel=0 pd=0 buf_off=0
.include $ROOT/benches/section.sp

vdd vdd 0 pwl(0 0 10u {vdd})
vref ref_supply 0 pwl(0 0 10u {vdd})
iiref ref_supply iref pwl(0 0 10u 1u)
vinp inp_drv 0 0.9
vinn inn_drv 0 0.9

.control
set num_threads=1
tran 0.2u 210u 0 1u uic
let cm1 = (v(v1p)+v(v1n))/2
let cm2 = (v(xsection.v2p)+v(xsection.v2n))/2
meas tran v1cm find cm1 at=210u
meas tran v2cm find cm2 at=210u
meas tran vcm_pin find v(vcm) at=210u
let e1 = abs(v1cm-vcm_pin)*1000
let e2 = abs(v2cm-vcm_pin)*1000
echo "cm_error_v1_mv = $&e1"
echo "cm_error_v2_mv = $&e2"
let e = e1
if e2 > e1
let e = e2
end
echo "cm_error_mv = $&e"
.endc
.end
