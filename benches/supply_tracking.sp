* MEISA-BAND idle supply current at the highest DAC code with iref_sel low, then high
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

* IREF PIN
tran 0.2u 300u 0 1u uic
let idd = -i(vdd)
meas tran idd_pin avg idd from=250u to=300u
let supply = v(vdd)[length(v(vdd))-1]
let idd_pin_ua = idd_pin*1e6
* the next transient opens a new plot, so the figure is carried as a variable
set idd_pin_ua = "$&idd_pin_ua"

* TRACKING REFERENCE
* The iref pin current is still applied, and flows to vss inside the macro, not from vdd.
alter @viref_sel[dc] = $&supply
tran 0.2u 300u 0 1u uic
let idd = -i(vdd)
meas tran idd_tracking avg idd from=250u to=300u
let idd_tracking_ua = idd_tracking*1e6
let added_ua = idd_tracking_ua - $idd_pin_ua
echo "idd_pin_ua = $idd_pin_ua"
echo "idd_ua = $&idd_tracking_ua"
echo "added_ua = $&added_ua"
.endc
.end
