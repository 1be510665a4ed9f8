* MEISA-BAND output common mode 200 us after pd falls, from the operating point in power-down
.param str2=1 str1=0 str0=0 dac4=1 dac3=0 dac2=0 dac1=0 dac0=0
+ gain4=1 gain3=0 gain2=0 gain1=0 gain0=0 iref_sel=0 pd=1 buf_off=0
.include $ROOT/benches/section.sp

vdd vdd 0 {vdd}
vref ref_supply 0 {vdd}
iiref ref_supply iref 1u
vinp inp_drv 0 0.9
vinn inn_drv 0 0.9

.control
set num_threads=1

* PD FALLS AT 10 US
* The transient's operating point is taken with pd high, so V1 and V2 start where leakage
* leaves them after a long power-down.
let supply = @vdd[dc]
alter @vpd[pwl] = [ 0 $&supply 10u $&supply 10.1u 0 ]
save v(v1p) v(v1n) v(xsection.v2p) v(xsection.v2n) v(vcm) v(pd)
tran 0.2u 210.1u 0 1u
let cm1 = (v(v1p)+v(v1n))/2
let cm2 = (v(xsection.v2p)+v(xsection.v2n))/2
meas tran pd_start find v(pd) at=0
meas tran pd_end find v(pd) at=210.1u
meas tran v1cm_pd find cm1 at=0
meas tran v2cm_pd find cm2 at=0
meas tran v1cm find cm1 at=210.1u
meas tran v2cm find cm2 at=210.1u
meas tran vcm_pin find v(vcm) at=210.1u
echo "v1_cm_pd_v = $&v1cm_pd"
echo "v2_cm_pd_v = $&v2cm_pd"
let e1 = abs(v1cm-vcm_pin)*1000
let e2 = abs(v2cm-vcm_pin)*1000
echo "cm_error_v1_mv = $&e1"
echo "cm_error_v2_mv = $&e2"
let e = e1
if e2 > e1
let e = e2
end

* A pd source that never switched leaves no wake-up to judge.
if pd_start < 0.9*supply or pd_end > 0.1*supply
let e = 1000
end
echo "cm_error_mv = $&e"
.endc
.end
